"""One TCAM word and its replica: a row of cells in segments, with the links, the reference segment and
the sense amplifier (or the replica's SE timing) below a channel of Metal4 tracks."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields
from ..draw import HALF_VIA, snap
from ..kit import Rules as R
from ..placement import Instance, Label, Pin, Placement
from ..prim import MatchLineStrap
from ..prim.strap import CROSSBAR
from ..prim.compose import shifted
from ..prim.ring import union
from ..sense import MatchLineSA, size
from .cell import CellSizes, TcamCell, check_name
from .layout import Grid
from .link import ReferenceSegment, ReplicaTiming, SegmentLink
from .tile import joined

LINE = R.mn_width
END = snap(HALF_VIA + R.via_endcap)
SLOT = 0.50
# the cell row sits at y = 0 and the channel's first track this far below it
CHANNEL_TOP = -1.50
BLOCK_GAP = 1.00
# Metal3 verticals of different nets keep this far apart, centre to centre
LINE_CLEAR = snap(LINE + R.mn_space)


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

    def end_blocks(self, x: float) -> list[tuple[str, Placement, dict[str, str]]]:
        raise NotImplementedError

    def strapped(self) -> list[tuple[str, str]]:
        """(net, block net) pairs of the shielded runs, ML first."""
        raise NotImplementedError

    def edge_ports(self) -> list[str]:
        """Nets whose track runs out to the right edge as a pin."""
        raise NotImplementedError

    def block_ports(self) -> list[str]:
        raise NotImplementedError

    @property
    def ports(self) -> list[str]:
        columns = [f"{port}{bit}" for bit in range(self.bits) for port in ("SH", "SL")]
        return columns + ["WLA", "WLB", "CH", *self.block_ports(), "VDD", "VSS"]

    def place(self) -> Placement:
        word = Placement(name=self.name, ports=self.ports, boundary=(0.0, 0.0, 1.0, 1.0), comment=repr(self))
        grid = Grid(self.l, self.wn, self.wp)
        cells = {brk: TcamCell(l=self.l, wn=self.wn, wp=self.wp, ml_break=brk,
                               name=f"{self.name}_cell{'b' if brk else ''}").place() for brk in (False, True)}
        pitch = grid.width
        seg_width = snap(self.segment * pitch)

        # cells, their column and word-line pins, merged where they abut
        pieces: dict[tuple, list] = {}
        for bit in range(self.bits):
            cell = cells[bit % self.segment == 0]
            x = snap(bit * pitch)
            nets = {"SH": f"SH{bit}", "SL": f"SL{bit}", "WLA": "WLA", "WLB": "WLB",
                    "ML": f"ML{bit // self.segment}", "VDD": "VDD", "VSS": "VSS"}
            word.instances.append(Instance(f"XC{bit}", cell, (x, 0.0), nets))
            for pin in cell.pins:
                if pin.name in ("SH", "SL", "WLA", "WLB"):
                    key = (nets[pin.name], pin.layer, pin.direction)
                    box = pin.box
                    pieces.setdefault(key, []).append((box[0] + x, box[1], box[2] + x, box[3]))
        for (net, layer, direction), boxes in pieces.items():
            for box in joined(boxes):
                word.pins.append(Pin(net, layer, box, direction))

        # channel tracks, from the top down
        slots: dict[str, float] = {}

        def slot(k):
            return snap(CHANNEL_TOP - k * SLOT)

        slots["VDD"], slots["CH"] = slot(0), slot(1)
        for k in range(self.segments - 1):
            slots[f"ML{k}"] = slot(2)
            slots[f"OUT{k}"] = slot(3 + k % 2)
        for k, net in enumerate(self.edge_ports()):
            slots[net] = slot(5 + k)
        strap_top = slot(5 + len(self.edge_ports()))
        strap = MatchLineStrap(metal="Metal4", length=10.0, name=f"{self.name}_strap").place()
        ml_in_strap = center(pin_box(strap, "ML"))
        shields = sorted(center(p.box) for p in strap.pins if p.name == "VSS")
        # the ML run hangs from the high shield and sits on the VSS track; the second run hangs from the VSS track
        ml_strap_y = snap(strap_top - shields[1])
        slots["VSS"] = snap(ml_strap_y + shields[0])
        strapped = self.strapped()
        slots[strapped[0][0]] = snap(ml_strap_y + ml_in_strap)
        low = slots["VSS"] - (shields[1] - shields[0])
        if len(strapped) > 1:
            second_strap_y = snap(ml_strap_y - (shields[1] - shields[0]))
            slots[strapped[1][0]] = snap(second_strap_y + ml_in_strap)
        block_top = snap(low - LINE / 2 - BLOCK_GAP)

        # links below their segments, then the end blocks
        blocks: list[Instance] = []
        first = SegmentLink(first=True, name=f"{self.name}_link0").place()
        other = SegmentLink(name=f"{self.name}_link").place()
        for k in range(self.segments):
            link = first if k == 0 else other
            nets = {"ML": f"ML{k}", "OUT": f"OUT{k}", "CH": "CH", "PRE": "VDD", "VDD": "VDD", "VSS": "VSS"}
            if k:
                nets["PREV"] = f"OUT{k - 1}"
            x = snap(k * seg_width + pitch + BLOCK_GAP)
            blocks.append(Instance(f"XL{k}", link, (x, snap(block_top - link.boundary[3])), nets))
        x = snap(blocks[-1].origin[0] + other.boundary[2] + BLOCK_GAP)
        for name, placement, nets in self.end_blocks(x):
            blocks.append(Instance(name, placement, (x, snap(block_top - placement.boundary[3])), nets))
            x = snap(x + placement.boundary[2] + BLOCK_GAP)
        word.instances += blocks

        # where each net meets the channel: ("up", x) for a block's line, ("down", x) for a stub from the cells
        touches: dict[str, list[tuple[str, float]]] = {}
        for block in blocks:
            for pin in block.placement.pins:
                if pin.layer == "Metal3":
                    net = block.nets[pin.name]
                    touches.setdefault(net, []).append(("up", snap(block.origin[0] + (pin.box[0] + pin.box[2]) / 2)))
        stubs: list[tuple[str, float]] = []
        for k in range(self.segments):
            # ML and VSS drop from the segment's first cell, left of its link
            stubs.append((f"ML{k}", snap(k * seg_width + grid.gate(6))))
            stubs.append(("VSS", snap(k * seg_width + grid.contact(2))))
        for net, x in stubs:
            touches.setdefault(net, []).append(("down", x))
        for k in range(self.segments):
            self.join_rails(word, snap(k * seg_width + grid.contact(7)), grid.height)
        # the last segment's inverter output drives nothing in the word and stays in its block
        touches.pop(f"OUT{self.segments - 1}", None)
        unknown = sorted(set(touches) - set(slots))
        if unknown:
            raise ValueError(f"{self.name}: no channel track for {', '.join(unknown)}")

        # Metal3 in the channel: stubs from the cells, lines from the blocks, and the straps' crossbars
        verticals = []
        ml_m3_top = center(pin_box(cells[False], "ML"))
        for net, points in touches.items():
            for direction, x in points:
                y = slots[net]
                if direction == "up":
                    block = next(b for b in blocks if b.nets.get(line_port(b, x)) == net)
                    span = (snap(block.origin[1] + block.placement.boundary[3] - 0.01), snap(y + END))
                    verticals.append((net, x, span[0], span[1]))
                    word.add("Metal3", (snap(x - LINE / 2), span[0], snap(x + LINE / 2), span[1]), net)
                elif net == "VSS":
                    self.drop_vss(word, x)
                    verticals.append((net, x, snap(y - END), -0.355))
                    word.add("Metal3", (snap(x - LINE / 2), snap(y - END), snap(x + LINE / 2), -0.355), net)
                else:
                    verticals.append((net, x, snap(y - END), ml_m3_top))
                    word.add("Metal3", (snap(x - LINE / 2), snap(y - END), snap(x + LINE / 2), ml_m3_top), net)
                via3(word, x, y, net)

        # VDD reaches the cells' strip on Metal4 from above the channel's first track
        vdd_x = []
        for k in range(self.segments):
            x = snap(k * seg_width + grid.contact(8))
            self.drop_vdd(word, x, grid.middle, slots["VDD"])
            vdd_x.append(x)

        # straps, as long as the spans of both runs together, with their crossbars past the last via
        xs = [x for net, _ in strapped for _, x in touches[net]]
        strap_low = snap((second_strap_y if len(strapped) > 1 else ml_strap_y) - R.mn_space)
        strap_high = snap(strap_top + LINE / 2 + R.mn_space)
        crossing = [x for net, x, y0, y1 in verticals if y0 < strap_high and strap_low < y1]

        def clear(end):
            return all(abs(end - x) > CROSSBAR / 2 + LINE_CLEAR for x in crossing)

        strap_x0, strap_x1 = snap(min(xs) - 1.0), snap(max(xs) + 1.0)
        while not clear(strap_x0 + CROSSBAR / 2):
            strap_x0 = snap(strap_x0 - SLOT)
        while not clear(strap_x1 - CROSSBAR / 2):
            strap_x1 = snap(strap_x1 + SLOT)
        strap = MatchLineStrap(metal="Metal4", length=snap(strap_x1 - strap_x0), name=f"{self.name}_strap").place()
        for k, (net, _) in enumerate(strapped):
            y = ml_strap_y if k == 0 else second_strap_y
            word.instances.append(Instance(f"XS{k}", strap, (strap_x0, y), {"ML": net, "VSS": "VSS"}))
            for shape in strap.shapes:
                if shape.layer == "Metal3":
                    verticals.append(("VSS", snap(strap_x0 + center_x(shape.box)), snap(y + shape.box[1]), snap(y + shape.box[3])))
        check_verticals(self.name, verticals)

        # tracks, with the pins of the ports on them
        width = max(snap(self.bits * pitch), max(snap(b.origin[0] + b.placement.boundary[2]) for b in blocks))
        for net, y in slots.items():
            if net in [n for n, _ in strapped]:
                continue
            xs = [x for _, x in touches.get(net, [])] + (vdd_x if net == "VDD" else [])
            x0, x1 = snap(min(xs) - END), snap(max(xs) + END)
            if net in ("VDD", "VSS"):
                x0, x1 = 0.0, width
            elif net == "CH":
                x0 = 0.0
            elif net in self.edge_ports():
                x1 = width
            box = (x0, snap(y - LINE / 2), x1, snap(y + LINE / 2))
            if net in word.ports:
                word.pins.append(Pin(net, "Metal4", box, use={"VSS": "GROUND", "VDD": "POWER"}.get(net, "SIGNAL")))
            else:
                word.add("Metal4", box, net)
                word.labels.append(Label(net, "Metal4", (x0 + END, y)))
        for net, _ in strapped:
            word.labels.append(Label(net, "Metal4", (strap_x0 + 0.5, slots[net])))
        for k in range(self.segments):
            word.labels.append(Label(f"ML{k}", "Metal3", (snap(k * seg_width + grid.gate(6)), -1.0)))

        # the cells' rails reach past their boundary
        extents = [moved(i.placement.boundary, i.origin) for i in word.instances]
        extents += [moved(p.box, i.origin) for i in word.instances for p in i.placement.pins]
        word.boundary = tuple(snap(v) for v in union(extents))
        oxides = [moved(i.placement.thick_oxide, i.origin) for i in word.instances if i.placement.thick_oxide]
        word.thick_oxide = union(oxides)
        x0, y0 = word.boundary[:2]
        return shifted(word, -x0, -y0)

    def drop_vss(self, word: Placement, x: float):
        """Via1 on the cells' lower VSS rail, a Metal2 pad down below the row and a Via2 onto the stub."""
        word.add("Via1", (snap(x - HALF_VIA), snap(-HALF_VIA), snap(x + HALF_VIA), snap(HALF_VIA)), "VSS")
        word.add("Metal2", (snap(x - LINE / 2), snap(-0.5 - END), snap(x + LINE / 2), END), "VSS")
        word.add("Via2", (snap(x - HALF_VIA), snap(-0.5 - HALF_VIA), snap(x + HALF_VIA), snap(-0.5 + HALF_VIA)), "VSS")

    def join_rails(self, word: Placement, x: float, height: float):
        """The cell's upper and lower VSS rails meet only through the substrate, so a Metal2 strap joins them."""
        for y in (0.0, height):
            word.add("Via1", (snap(x - HALF_VIA), snap(y - HALF_VIA), snap(x + HALF_VIA), snap(y + HALF_VIA)), "VSS")
        word.add("Metal2", (snap(x - LINE / 2), snap(-END), snap(x + LINE / 2), snap(height + END)), "VSS")

    def drop_vdd(self, word: Placement, x: float, y: float, track: float):
        """A via stack on the cells' VDD strip, with pads for the area rules, and Metal4 down to the track."""
        word.add("Metal1", (snap(x - 0.145), snap(y - 0.25), snap(x + 0.145), snap(y + 0.25)), "VDD")
        for cut in ("Via1", "Via2", "Via3"):
            word.add(cut, (snap(x - HALF_VIA), snap(y - HALF_VIA), snap(x + HALF_VIA), snap(y + HALF_VIA)), "VDD")
        for metal in ("Metal2", "Metal3"):
            word.add(metal, (snap(x - LINE / 2), snap(y - 0.40), snap(x + LINE / 2), snap(y + 0.40)), "VDD")
        word.add("Metal4", (snap(x - LINE / 2), snap(track - LINE / 2), snap(x + LINE / 2), snap(y + END)), "VDD")


def line_port(block: Instance, x: float) -> str | None:
    for pin in block.placement.pins:
        if pin.layer == "Metal3" and abs(snap(block.origin[0] + (pin.box[0] + pin.box[2]) / 2) - x) < 1e-6:
            return pin.name
    return None


def check_verticals(name: str, verticals):
    """Metal3 of different nets in the channel must not come closer than the spacing rule."""
    for i, (net_a, xa, a0, a1) in enumerate(verticals):
        for net_b, xb, b0, b1 in verticals[i + 1:]:
            if net_a != net_b and abs(xa - xb) < LINE_CLEAR - 1e-6 and a0 < b1 + R.mn_space and b0 < a1 + R.mn_space:
                raise ValueError(f"{name}: Metal3 of {net_a} and {net_b} meet in the channel at x = {xa:g} and {xb:g} um")


def via3(word: Placement, x: float, y: float, net: str):
    word.add("Via3", (snap(x - HALF_VIA), snap(y - HALF_VIA), snap(x + HALF_VIA), snap(y + HALF_VIA)), net)


def pin_box(placement: Placement, name: str):
    return next(p.box for p in placement.pins if p.name == name)


def center(box) -> float:
    return snap((box[1] + box[3]) / 2)


def center_x(box) -> float:
    return snap((box[0] + box[2]) / 2)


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

    def edge_ports(self) -> list[str]:
        return ["SE", "VREF", "MATCH"]

    def strapped(self):
        return [(self.last, "ML"), ("REF", "REF")]

    def end_blocks(self, x):
        reference = ReferenceSegment(segment=self.segment, cell_w=self.wn, cell_l=self.l, name=f"{self.name}_ref").place()
        amplifier = MatchLineSA(offset_target=self.offset_target, reference="external", name=f"{self.name}_sa").place(open_top=True)
        return [("XREF", reference, {"REF": "REF", "CH": "CH", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}),
                ("XSA", amplifier, {"ML": self.last, "REF": "REF", "SE": "SE", "MATCH": "MATCH", "VDD": "VDD", "VSS": "VSS"})]


@dataclass
class ReplicaWord(WordBase):
    """A word of the same cells whose last segment times SE. Its bench or the macro ties every column but
    the first to VSS and drives SH0 on the search edge over a stored 0, so that the first segment mismatches
    in every search. The last segment carries a copy of the sense amplifier's input gate."""

    offset_target: float = fields.voltage(0.02, 0.008, 0.04, "offset target of the words' sense amplifiers, for the input-gate copy")

    def default_name(self) -> str:
        return f"tcam_replica{self.bits}"

    def block_ports(self) -> list[str]:
        return ["SE"]

    def edge_ports(self) -> list[str]:
        return ["SE"]

    def strapped(self):
        return [(self.last, "ML")]

    def end_blocks(self, x):
        sizes = size(self.offset_target, 0.0)
        timing = ReplicaTiming(load_w=sizes.pair_w, load_l=sizes.pair_l, load_nf=sizes.pair_nf,
                               name=f"{self.name}_timing").place()
        return [("XT", timing, {"ML": self.last, "SE": "SE", "VDD": "VDD", "VSS": "VSS"})]
