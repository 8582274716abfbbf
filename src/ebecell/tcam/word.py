"""One TCAM word and its replica, each one row of cells and links on the cell's pitch, with the sense
amplifier (or the replica's SE timing) at the row's end."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields
from ..draw import HALF_VIA, snap
from ..kit import Rules as R
from ..placement import Instance, Pin, Placement
from ..prim.compose import shifted
from ..prim.ring import union
from ..sense import MatchLineSA, size
from .cell import CellSizes, TcamCell, check_name
from .link import ReferenceSegment, ReplicaTiming, SegmentLink
from .tile import joined

LINE = R.mn_width
END = snap(HALF_VIA + R.via_endcap)
VIA1_PAD = snap(HALF_VIA + R.m1_over_via)
PITCH = 0.50
# the end blocks sit this far right of the row, and their tracks this far above it
BLOCK_GAP = 1.00
TRACK_GAP = 1.00


@dataclass
class WordBase(CellSizes):
    bits: int = fields.integer(16, 2, 128, "cells a word")
    segment: int = fields.integer(4, 1, 32, "cells a match-line segment")
    name: str = ""

    def __post_init__(self):
        super().__post_init__()
        if self.bits % self.segment:
            raise ValueError(f"bits = {self.bits} is not a whole number of segments of {self.segment} cells")
        self.segments = self.bits // self.segment
        if self.segments < 2:
            raise ValueError(f"bits = {self.bits} in segments of {self.segment} makes one segment; a word needs two or more")
        if self.segment > 32 or self.segments > 8:
            raise ValueError(f"{self.segments} segments of {self.segment} cells is beyond 8 segments of at most 32")
        self.name = self.name or self.default_name()
        check_name(self.name)

    def default_name(self) -> str:
        raise NotImplementedError

    @property
    def last(self) -> str:
        return f"ML{self.segments - 1}"

    def end_blocks(self) -> list[tuple[str, Placement, dict[str, str]]]:
        raise NotImplementedError

    def block_ports(self) -> list[str]:
        raise NotImplementedError

    @property
    def ports(self) -> list[str]:
        columns = [f"{port}{bit}" for bit in range(self.bits) for port in ("SH", "SL")]
        return columns + ["WLA", "WLB", "CH", "MG", *self.block_ports(), "VDD", "VSS"]

    def sizes(self) -> dict:
        return dict(l=self.l, wn=self.wn, wp=self.wp, ms_w=self.ms_w)

    def row(self) -> list[tuple[str, Placement, dict[str, str]]]:
        """The row from the left: the first link, then each segment's cells followed by the next link."""
        cell = TcamCell(**self.sizes(), name=f"{self.name}_cell").place()
        first = SegmentLink(**self.sizes(), first=True, name=f"{self.name}_link0").place()
        link = SegmentLink(**self.sizes(), name=f"{self.name}_link").place()
        common = {"CH": "CH", "MG": "MG", "VDD": "VDD", "VSS": "VSS"}
        row = [("XL0", first, {**common, "ML": "ML0"})]
        for k in range(self.segments):
            if k:
                row.append((f"XL{k}", link, {**common, "MLP": f"ML{k - 1}", "ML": f"ML{k}"}))
            for bit in range(k * self.segment, (k + 1) * self.segment):
                nets = {"SH": f"SH{bit}", "SL": f"SL{bit}", "WLA": "WLA", "WLB": "WLB", "ML": f"ML{k}", "MG": "MG",
                        "VDD": "VDD", "VSS": "VSS"}
                row.append((f"XC{bit}", cell, nets))
        return row

    def place(self) -> Placement:
        word = Placement(name=self.name, ports=self.ports, boundary=(0.0, 0.0, 1.0, 1.0), comment=repr(self))

        # the row, each part abutting the one before
        x = 0.0
        for name, part, nets in self.row():
            word.instances.append(Instance(name, part, (snap(x - part.boundary[0]), 0.0), nets))
            x = snap(x + part.boundary[2] - part.boundary[0])
        row_end = x

        # column pins, and the row's lines as one pin each over cells and links
        pieces: dict[tuple, list] = {}
        for instance in word.instances:
            for pin in instance.placement.pins:
                net = instance.nets[pin.name]
                if net.startswith(("SH", "SL")):
                    pieces.setdefault((net, pin.layer, pin.direction), []).append(moved(pin.box, instance.origin))
        for (net, layer, direction), boxes in pieces.items():
            for box in joined(boxes):
                word.pins.append(Pin(net, layer, box, direction))
        cell = word.instances[1].placement
        link = word.instances[0].placement
        for net, source, direction in (("WLA", cell, "INPUT"), ("WLB", cell, "INPUT"), ("MG", cell, "INOUT"), ("CH", link, "INPUT")):
            box = pin_box(source, net)
            word.pins.append(Pin(net, pin_layer(source, net), (0.0, box[1], row_end, box[3]), direction))
        for box in [p.box for p in cell.pins if p.name == "VSS"]:
            word.pins.append(Pin("VSS", "Metal1", (0.0, box[1], row_end, box[3]), use="GROUND"))
        vdd = pin_box(cell, "VDD")
        word.pins.append(Pin("VDD", "Metal1", (0.0, vdd[1], row_end, vdd[3]), use="POWER"))

        self.connect_end_blocks(word, row_end, cell)
        extents = [moved(i.placement.boundary, i.origin) for i in word.instances] + [p.box for p in word.pins]
        word.boundary = tuple(snap(v) for v in union(extents))
        word.thick_oxide = union([moved(i.placement.thick_oxide, i.origin) for i in word.instances if i.placement.thick_oxide])
        x0, y0 = word.boundary[:2]
        return shifted(word, -x0, -y0)

    def connect_end_blocks(self, word: Placement, row_end: float, cell: Placement):
        """The end blocks hang right of the row from a set of Metal4 tracks above it. The last segment, VDD, VSS
        and CH, where a block takes it, climb to their tracks on Metal3 just past the row's end."""
        height = cell.boundary[3]
        blocks = self.end_blocks()
        block_nets = list(dict.fromkeys(net for _, _, nets_of in blocks for net in nets_of.values()))
        # CH climbs only where an end block takes it; a track with one climb would be a stub below the area rule
        row_nets = ["VDD", "VSS", "CH", self.last] if "CH" in block_nets else ["VDD", "VSS", self.last]
        nets = row_nets + [net for net in block_nets if net not in row_nets]
        track = {net: snap(height + TRACK_GAP + k * PITCH) for k, net in enumerate(nets)}
        touches: dict[str, list[float]] = {net: [] for net in nets}

        # row side: the last segment's line, CH from its Metal4 line, and the rails through via stacks
        ml = pin_box(cell, "ML")
        ch = pin_box(word.instances[0].placement, "CH")
        vdd = pin_box(cell, "VDD")
        climbs = {self.last: (snap(row_end + BLOCK_GAP), center(ml)), "CH": (snap(row_end + BLOCK_GAP + PITCH), center(ch)),
                  "VSS": (snap(row_end + BLOCK_GAP + 2 * PITCH), 0.0), "VDD": (snap(row_end + BLOCK_GAP + 3 * PITCH), center(vdd))}
        climbs = {net: place for net, place in climbs.items() if net in track}
        x_ml = climbs[self.last][0]
        word.add("Metal3", (row_end - 0.01, ml[1], x_ml + LINE / 2, ml[3]), self.last)
        if "CH" in climbs:
            word.add("Metal4", (row_end - 0.01, ch[1], climbs["CH"][0] + END, ch[3]), "CH")
            via(word, "Via3", climbs["CH"][0], center(ch), "CH")
        for net in ("VSS", "VDD"):
            x, y = climbs[net]
            box = [p.box for p in cell.pins if p.name == net][0]
            word.add("Metal1", (row_end - 0.01, box[1], x + END, box[3]), net)
            # the VDD strip is thinner than a Via1 with its enclosure
            word.add("Metal1", (x - END, y - VIA1_PAD, x + END, y + VIA1_PAD), net)
            for cut in ("Via1", "Via2"):
                via(word, cut, x, y, net)
            word.add("Metal2", (x - LINE / 2, y - 0.40, x + LINE / 2, y + 0.40), net)
        for net, (x, y) in climbs.items():
            word.add("Metal3", (x - LINE / 2, snap(y - END), x + LINE / 2, snap(track[net] + END)), net)
            via(word, "Via3", x, track[net], net)
            touches[net].append(x)

        # blocks, their tops just under the first track, their Metal3 lines carried up to the tracks
        x = snap(climbs["VDD"][0] + BLOCK_GAP)
        block_top = snap(height + TRACK_GAP - PITCH)
        for name, placement, nets_of in blocks:
            origin = (snap(x - placement.boundary[0]), snap(block_top - placement.boundary[3]))
            word.instances.append(Instance(name, placement, origin, nets_of))
            for pin in placement.pins:
                if pin.layer != "Metal3":
                    continue
                net = nets_of[pin.name]
                line_x = snap(origin[0] + (pin.box[0] + pin.box[2]) / 2)
                if net in track:
                    word.add("Metal3", (line_x - LINE / 2, snap(origin[1] + pin.box[3] - 0.01), line_x + LINE / 2,
                                        snap(track[net] + END)), net)
                    via(word, "Via3", line_x, track[net], net)
                    touches[net].append(line_x)
            x = snap(origin[0] + placement.boundary[2] + BLOCK_GAP)
        right = x

        # tracks, the block ports among them running out to the right edge as pins
        for net, y in track.items():
            x0, x1 = snap(min(touches[net]) - END), snap(max(touches[net]) + END)
            if net in self.block_ports():
                word.pins.append(Pin(net, "Metal4", (x0, snap(y - LINE / 2), right, snap(y + LINE / 2))))
            else:
                word.add("Metal4", (x0, snap(y - LINE / 2), x1, snap(y + LINE / 2)), net)


def pin_box(placement: Placement, name: str):
    return next(p.box for p in placement.pins if p.name == name)


def pin_layer(placement: Placement, name: str) -> str:
    return next(p.layer for p in placement.pins if p.name == name)


def via(word: Placement, cut: str, x: float, y: float, net: str):
    word.add(cut, (snap(x - HALF_VIA), snap(y - HALF_VIA), snap(x + HALF_VIA), snap(y + HALF_VIA)), net)


def center(box) -> float:
    return snap((box[1] + box[3]) / 2)


def moved(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


@dataclass
class TcamWord(WordBase):
    """A word of bits cells in segments, its links, the reference segment and the sense amplifier,
    whose held result is MATCH."""

    offset_target: float = fields.voltage(0.02, 0.008, 0.04, "3-sigma input-referred offset of the sense amplifier")

    def default_name(self) -> str:
        return f"tcam_word{self.bits}"

    def block_ports(self) -> list[str]:
        return ["SE", "VREF", "MATCH"]

    def end_blocks(self):
        link = SegmentLink(**self.sizes())
        reference = ReferenceSegment(segment=self.segment, cell_w=self.ms_w, cell_l=self.l, precharge_w=link.precharge_w,
                                     reset_w=link.reset_w, name=f"{self.name}_ref").place()
        amplifier = MatchLineSA(offset_target=self.offset_target, reference="external", name=f"{self.name}_sa").place(ring=False)
        return [("XREF", reference, {"REF": "REF", "CH": "CH", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}),
                ("XSA", amplifier, {"ML": self.last, "REF": "REF", "SE": "SE", "MATCH": "MATCH", "VDD": "VDD", "VSS": "VSS"})]


@dataclass
class ReplicaWord(WordBase):
    """A word of the same cells whose last segment times SE. Its bench or the macro ties every column but
    the first to VSS and drives SH0 over a stored 0, so that the first segment mismatches in every search.
    The last segment carries a copy of the sense amplifier's input gate."""

    offset_target: float = fields.voltage(0.02, 0.008, 0.04, "offset target of the words' sense amplifiers, for the input-gate copy")

    def default_name(self) -> str:
        return f"tcam_replica{self.bits}"

    def block_ports(self) -> list[str]:
        return ["SE"]

    def end_blocks(self):
        sizes = size(self.offset_target, 0.0)
        timing = ReplicaTiming(load_w=sizes.pair_w, load_l=sizes.pair_l, load_nf=sizes.pair_nf,
                               name=f"{self.name}_timing").place()
        return [("XT", timing, {"ML": self.last, "SE": "SE", "VDD": "VDD", "VSS": "VSS"})]
