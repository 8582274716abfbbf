"""Segment links and the replica's SE timing as row cells."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields
from ..placement import Placement
from ..prim.ring import check_name
from . import link_layout
from .cell import CellSizes

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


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
    inverter_p_w: float = fields.length(2.40, 0.30, 4.0, "width of the inverter's PMOS")
    inverter_n_w: float = fields.length(0.30, 0.30, 4.0, "width of the inverter's NMOS")
    reset_w: float = fields.length(1.80, 0.30, 4.0, "width of the reset NMOS")
    footer_w: float = fields.length(2.40, 0.30, 4.0, "width of the footer NMOS")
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
