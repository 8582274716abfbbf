"""Segment links and the replica's SE timing as row cells, and the old reference segment that the benches read."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields, kit
from ..placement import Placement
from ..prim import DeviceArray
from ..prim.compose import Part, compose
from ..prim.ring import check_name
from . import link_layout
from .cell import CellSizes

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


def devices(*triples, rail):
    """Port nets of a DeviceArray whose letters A, B, ... are the given (drain, gate, source) triples."""
    nets = {rail: rail}
    for letter, (drain, gate, source) in zip("ABCDEFGH", triples):
        nets.update({f"D{letter}": drain, f"G{letter}": gate, f"S{letter}": source})
    return nets


@dataclass
class SegmentLink(CellSizes):
    """A row cell of the cell's height between two segments of a word.

    The segment on its left (MLP) ends in the inverter, whose output OUT gates the reset device that
    discharges the segment on its right (ML) onto MG. ML is precharged on CH, and the footer connects
    MG to VSS while CH is high. The first link starts the row and holds only the first segment's
    precharge device and the row's first footer.

    The reference link is the same drawing with other nets, placed mirrored at the far end of the
    word's reference cells. Its line is REF, precharged from VREF, which also feeds the PMOS well and
    the inverter's input, so OUT stays low and the reset device stays off. MG, WLA and WLB are tied
    to VSS on the link's strap, which holds the reference cells' pull-downs off."""

    first: bool = fields.flag(False, "first link of a row: precharge and footer only")
    reference: bool = fields.flag(False, "reference link: REF precharged from VREF, reset held off")
    tap: bool = fields.flag(False, "OUT brought up to Metal4 as a port, for the replica's SE timing")
    precharge_w: float = fields.length(0.60, 0.30, 4.0, "width of the precharge PMOS")
    inverter_p_w: float = fields.length(1.80, 0.30, 4.0, "width of the inverter's PMOS")
    inverter_n_w: float = fields.length(0.30, 0.30, 4.0, "width of the inverter's NMOS")
    reset_w: float = fields.length(1.20, 0.30, 4.0, "width of the reset NMOS")
    footer_w: float = fields.length(1.20, 0.30, 4.0, "width of the footer NMOS")
    name: str = "tcam_link"

    def __post_init__(self):
        super().__post_init__()
        check_name(self.name)
        if self.first and self.reference:
            raise ValueError("a link is either the first of a row or a reference link, not both")
        if self.tap and (self.first or self.reference):
            raise ValueError("only a link between two segments can bring its OUT out as a tap")

    @property
    def ports(self) -> list[str]:
        if self.reference:
            return ["REF", "CH", "VREF", "VDD", "VSS"]
        return (["ML"] if self.first else ["MLP", "ML"]) + (["OUT"] if self.tap else []) + ["CH", "MG", "VDD", "VSS"]

    def net(self, role: str) -> str:
        """The net drawn in the place of a normal link's ML, MLP, MG or PMOS supply."""
        if self.reference:
            return {"ML": "REF", "MLP": "VREF", "MG": "VSS", "SUPPLY": "VREF"}.get(role, role)
        return {"SUPPLY": "VDD"}.get(role, role)

    def devices(self) -> list[tuple[str, str, float, str, str, str]]:
        """(name, model, width, drain, gate, source) of every device."""
        ml, mlp, mg, supply = (self.net(role) for role in ("ML", "MLP", "MG", "SUPPLY"))
        found = [("MP", PMOS, self.precharge_w, ml, "CH", supply), ("MF", NMOS, self.footer_w, mg, "CH", "VSS")]
        if not self.first:
            found += [("MIP", PMOS, self.inverter_p_w, "OUT", mlp, supply), ("MIN", NMOS, self.inverter_n_w, "OUT", mlp, "VSS"),
                      ("MR", NMOS, self.reset_w, ml, "OUT", mg)]
        return found

    def place(self) -> Placement:
        return link_layout.link_placement(self)


@dataclass
class ReferenceSegment:
    """The reference node of a word: copies of the last segment's precharge device, on VREF, and of its
    reset device and pull-downs, held off, so that REF carries the junctions and gates that the last
    segment carries and both inputs of the sense amplifier lose the same share of charge at SE."""

    segment: int = fields.integer(4, 1, 32, "cells a segment")
    cell_w: float = fields.length(0.30, 0.30, 0.60, "width of the cell's pull-down MS")
    cell_l: float = fields.length(0.45, 0.45, 0.60, "length of the cell's pull-down MS")
    precharge_w: float = fields.length(0.60, 0.30, 4.0, "width of the link's precharge PMOS")
    reset_w: float = fields.length(1.20, 0.30, 4.0, "width of the link's reset NMOS")
    name: str = "tcam_ref"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        check_name(self.name)

    def parts(self) -> list[Part]:
        rows = [self.segment] if self.segment <= 16 else [16] * (self.segment // 16) + ([self.segment % 16] if self.segment % 16 else [])
        if len(set(rows)) > 1:
            raise ValueError(f"segment = {self.segment} does not split into equal rows of dummy pull-downs")
        pattern = "/".join("A" * count for count in rows)
        pulldowns = DeviceArray(dev=NMOS, w=self.cell_w, l=self.cell_l, nf=1, pattern=pattern, name=f"{self.name}_ms").place()
        reset = DeviceArray(dev=NMOS, w=self.reset_w, l=self.cell_l, nf=1, pattern="A", dummies=True, name=f"{self.name}_reset").place()
        precharge = DeviceArray(dev=PMOS, w=self.precharge_w, l=self.cell_l, nf=1, pattern="A", dummies=True, name=f"{self.name}_pre").place()
        return [Part("XMS", pulldowns, devices(("REF", "VSS", "VSS"), rail="VSS")),
                Part("XR", reset, devices(("REF", "VSS", "VSS"), rail="VSS")),
                Part("XP", precharge, devices(("REF", "CH", "VREF"), rail="VDD"))]

    def place(self) -> Placement:
        return compose(self.name, ["REF", "CH", "VREF", "VDD", "VSS"], self.parts(), comment=repr(self), open_top=True)


@dataclass
class ReplicaTiming(CellSizes):
    """A row cell of the cell's height at the end of the replica word, which makes SE from TAP, the inverter
    output of one of the replica's links. A buffer inverter gives SEB, and the driver SE."""

    w: float = fields.length(1.0, 0.30, 5.0, "width of one finger of the buffer and the driver")
    nf_buffer: int = fields.integer(3, 1, 8, "fingers of the buffer's NMOS, its PMOS twice as many")
    nf_driver: int = fields.integer(12, 1, 64, "fingers of the SE driver's NMOS, its PMOS twice as many")
    name: str = "tcam_timing"

    def __post_init__(self):
        super().__post_init__()
        check_name(self.name)

    @property
    def ports(self) -> list[str]:
        return ["TAP", "SE", "VDD", "VSS"]

    def devices(self) -> list[tuple[str, str, float, str, str, str]]:
        """(name, model, width, drain, gate, source) of every device."""
        w = self.w
        return [("MBP", PMOS, 2 * self.nf_buffer * w, "SEB", "TAP", "VDD"),
                ("MSP", PMOS, 2 * self.nf_driver * w, "SE", "SEB", "VDD"),
                ("MBN", NMOS, self.nf_buffer * w, "SEB", "TAP", "VSS"),
                ("MSN", NMOS, self.nf_driver * w, "SE", "SEB", "VSS")]

    def place(self) -> Placement:
        return link_layout.timing_placement(self)
