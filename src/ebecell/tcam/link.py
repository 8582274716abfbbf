"""Segment links, the word's reference segment and the replica word's SE timing, each built from primitives."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields, kit
from ..placement import Placement
from ..prim import DeviceArray
from ..prim.compose import Part, compose
from ..prim.ring import check_name

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


def devices(*triples, rail):
    """Port nets of a DeviceArray whose letters A, B, ... are the given (drain, gate, source) triples."""
    nets = {rail: rail}
    for letter, (drain, gate, source) in zip("ABCDEFGH", triples):
        nets.update({f"D{letter}": drain, f"G{letter}": gate, f"S{letter}": source})
    return nets


@dataclass
class SegmentLink:
    """Precharge, inverter and reset path of one match-line segment.

    ML is precharged to PRE while CH is low (PRE is VDD in a word and VREF in the reference copy).
    The inverter drives OUT high once ML has fallen, and PREV, the previous segment's OUT, discharges
    ML through the reset device and a footer on CH. The footer keeps a discharged previous segment
    from fighting the precharge while CH is low. The first segment of a word has no reset path."""

    first: bool = fields.flag(False, "first segment of a word, without a reset path")
    w: float = fields.length(1.0, 0.30, 5.0, "finger width of every device")
    l: float = fields.length(0.45, 0.45, 2.0, "gate length of every device")
    nf_precharge: int = fields.integer(4, 1, 8, "fingers of the precharge PMOS")
    nf_reset: int = fields.integer(4, 1, 8, "fingers of the reset NMOS and of its footer, each")
    nf_inverter_n: int = fields.integer(1, 1, 8, "fingers of the inverter's NMOS")
    nf_inverter_p: int = fields.integer(4, 1, 16, "fingers of the inverter's PMOS")
    name: str = "tcam_link"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        check_name(self.name)
        fields.check_fingers(NMOS, self.w, 1)

    @property
    def ports(self) -> list[str]:
        return ["ML", "OUT", "CH", "PRE", "VDD", "VSS"] + ([] if self.first else ["PREV"])

    def parts(self) -> list[Part]:
        # one unit a finger, so that every device is a whole number of equal units
        n = "A" * self.nf_inverter_n + ("" if self.first else "B" * self.nf_reset + "C" * self.nf_reset)
        p = "A" * self.nf_precharge + "B" * self.nf_inverter_p
        nmos = DeviceArray(dev=NMOS, w=self.w, l=self.l, nf=1, pattern=n, dummies=True, name=f"{self.name}_n").place()
        pmos = DeviceArray(dev=PMOS, w=self.w, l=self.l, nf=1, pattern=p, dummies=True, name=f"{self.name}_p").place()
        triples = [("OUT", "ML", "VSS")]
        if not self.first:
            triples += [("ML", "PREV", "FOOT"), ("FOOT", "CH", "VSS")]
        return [Part("XN", nmos, devices(*triples, rail="VSS")),
                Part("XP", pmos, devices(("ML", "CH", "PRE"), ("OUT", "ML", "VDD"), rail="VDD"))]

    def place(self) -> Placement:
        return compose(self.name, self.ports, self.parts(), comment=repr(self), open_top=True)


@dataclass
class ReferenceSegment:
    """The reference node of a word: a copy of the last segment's link with its precharge on VREF, and
    one dummy pull-down for every cell of a segment, held off, so that REF carries the junctions and
    gates that ML carries and both inputs of the sense amplifier lose the same share of charge at SE."""

    segment: int = fields.integer(4, 1, 32, "cells a segment")
    cell_w: float = fields.length(0.30, 0.30, 0.60, "width of the cell's pull-down MS")
    cell_l: float = fields.length(0.45, 0.45, 0.60, "length of the cell's pull-down MS")
    name: str = "tcam_ref"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        check_name(self.name)
        self.link = SegmentLink(name=f"{self.name}_link")

    def parts(self) -> list[Part]:
        rows = [self.segment] if self.segment <= 16 else [16] * (self.segment // 16) + ([self.segment % 16] if self.segment % 16 else [])
        if len(set(rows)) > 1:
            raise ValueError(f"segment = {self.segment} does not split into equal rows of dummy pull-downs")
        pattern = "/".join("A" * count for count in rows)
        pulldowns = DeviceArray(dev=NMOS, w=self.cell_w, l=self.cell_l, nf=1, pattern=pattern, name=f"{self.name}_ms").place()
        return [Part("XMS", pulldowns, devices(("REF", "VSS", "VSS"), rail="VSS")),
                *[Part(part.name, part.placement, {port: {"ML": "REF", "PRE": "VREF", "PREV": "VSS", "OUT": "OUTR"}.get(net, net)
                                                   for port, net in part.nets.items()})
                  for part in self.link.parts()]]

    def place(self) -> Placement:
        return compose(self.name, ["REF", "CH", "VREF", "VDD", "VSS"], self.parts(), comment=repr(self),
                       open_top=True, labels=("OUTR",))


@dataclass
class ReplicaTiming:
    """SE from the replica's last segment: a detector inverter with its threshold set high, so that it
    trips early in the fall, one inverter of margin delay, and the SE driver."""

    w: float = fields.length(1.0, 0.30, 5.0, "finger width of every device")
    l: float = fields.length(0.45, 0.45, 2.0, "gate length of every device")
    nf_detector_n: int = fields.integer(1, 1, 8, "fingers of the detector's NMOS")
    nf_detector_p: int = fields.integer(4, 1, 16, "fingers of the detector's PMOS")
    nf_margin: int = fields.integer(3, 1, 8, "fingers of the margin inverter's NMOS, its PMOS twice as many")
    nf_driver: int = fields.integer(12, 1, 16, "fingers of the SE driver's NMOS, its PMOS twice as many")
    load_w: float = fields.length(1.0, 0.30, 5.0, "finger width of the copy of the sense amplifier's input device")
    load_l: float = fields.length(0.45, 0.45, 10.0, "length of that copy")
    load_nf: int = fields.integer(0, 0, 16, "fingers of that copy, 0 for none")
    name: str = "tcam_timing"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        check_name(self.name)

    def parts(self) -> list[Part]:
        n = "A" * self.nf_detector_n + "B" * self.nf_margin + "C" * self.nf_driver
        p = "A" * self.nf_detector_p + "B" * 2 * self.nf_margin + "C" * 2 * self.nf_driver
        rows_p = [p] if len(p) <= 32 else [p[:len(p) // 2], p[len(p) // 2:]]
        if len(rows_p) > 1 and len(rows_p[0]) != len(rows_p[1]):
            raise ValueError(f"{self.name}: the PMOS units do not split into two equal rows")
        nmos = DeviceArray(dev=NMOS, w=self.w, l=self.l, nf=1, pattern=n, dummies=True, name=f"{self.name}_n").place()
        pmos = DeviceArray(dev=PMOS, w=self.w, l=self.l, nf=1, pattern="/".join(rows_p), dummies=True,
                           name=f"{self.name}_p").place()
        stages = (("DET", "ML", "VSS"), ("SEB", "DET", "VSS"), ("SE", "SEB", "VSS"))
        parts = [Part("XN", nmos, devices(*stages, rail="VSS")),
                 Part("XP", pmos, devices(*((drain, gate, "VDD") for drain, gate, _ in stages), rail="VDD"))]
        if self.load_nf:
            load = DeviceArray(dev=NMOS, w=self.load_w, l=self.load_l, nf=self.load_nf, pattern="A", dummies=True,
                               name=f"{self.name}_load").place()
            parts.insert(0, Part("XLOAD", load, devices(("VSS", "ML", "VSS"), rail="VSS")))
        return parts

    def place(self) -> Placement:
        return compose(self.name, ["ML", "SE", "VDD", "VSS"], self.parts(), comment=repr(self), open_top=True,
                       labels=("DET", "SEB"))
