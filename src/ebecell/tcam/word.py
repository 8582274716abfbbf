"""One TCAM word and its replica, each one row on the cell's pitch."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from .. import fields
from ..draw import HALF_VIA, snap
from ..kit import Rules as R
from ..placement import Instance, Label, Pin, Placement
from ..prim.ring import union
from ..sense import MatchLineSA
from .cell import CellSizes, TcamCell, check_name
from .link import ReplicaTiming, SegmentLink
from .tile import joined

LINE = R.mn_width
END = snap(HALF_VIA + R.via_endcap)
TRACK = snap(R.mn_width + R.mn_space)
# finger width of the comparator's input devices on the row pitch
SA_INPUT_W = 2.0


@dataclass(frozen=True)
class Slot:
    """One part of the row, from the left, and whether it is mirrored about the y axis."""

    name: str
    placement: Placement
    nets: dict[str, str]
    mirrored: bool = False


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
        self.drawn = None
        self.cell_placement = None

    def default_name(self) -> str:
        raise NotImplementedError

    @property
    def last(self) -> str:
        return f"ML{self.segments - 1}"

    def end(self) -> list[Slot]:
        """The parts that follow the last segment."""
        raise NotImplementedError

    def end_ports(self) -> list[str]:
        raise NotImplementedError

    def run_out(self, word: Placement, right: float):
        """The end's own ports, as pins out to the right edge."""
        raise NotImplementedError

    @property
    def ports(self) -> list[str]:
        columns = [f"{port}{bit}" for bit in range(self.bits) for port in ("SH", "SL")]
        return columns + ["WLA", "WLB", "CH", "MG", *self.end_ports(), "VDD", "VSS"]

    def sizes(self) -> dict:
        return dict(l=self.l, wn=self.wn, wp=self.wp, ms_w=self.ms_w)

    def link_sizes(self) -> dict:
        """Link sizes of this row beyond the cell's; a word takes the link's own."""
        return {}

    def cell(self) -> Placement:
        if self.cell_placement is None:
            self.cell_placement = TcamCell(**self.sizes(), name=f"{self.name}_cell").place()
        return self.cell_placement

    def row(self) -> list[Slot]:
        """The first link, then each segment's cells followed by the next link."""
        cell = self.cell()
        first = SegmentLink(**self.sizes(), **self.link_sizes(), first=True, name=f"{self.name}_link0").place()
        link = SegmentLink(**self.sizes(), **self.link_sizes(), name=f"{self.name}_link").place()
        common = {"CH": "CH", "MG": "MG", "VDD": "VDD", "VSS": "VSS"}
        row = [Slot("XL0", first, {**common, "ML": "ML0"})]
        for k in range(self.segments):
            if k:
                row.append(Slot(f"XL{k}", link, {**common, "MLP": f"ML{k - 1}", "ML": f"ML{k}"}))
            for bit in range(k * self.segment, (k + 1) * self.segment):
                nets = {"SH": f"SH{bit}", "SL": f"SL{bit}", "WLA": "WLA", "WLB": "WLB", "ML": f"ML{k}", "MG": "MG",
                        "VDD": "VDD", "VSS": "VSS"}
                row.append(Slot(f"XC{bit}", cell, nets))
        return row

    def place(self) -> Placement:
        word = Placement(name=self.name, ports=self.ports, boundary=(0.0, 0.0, 1.0, 1.0), comment=repr(self))

        # the row, each part abutting the one before
        segments = self.row()
        x = 0.0
        for slot in segments + self.end():
            x0, _, x1, _ = slot.placement.boundary
            origin = (snap(x + x1), 0.0) if slot.mirrored else (snap(x - x0), 0.0)
            word.instances.append(Instance(slot.name, slot.placement, origin, slot.nets, "M90" if slot.mirrored else "R0"))
            x = snap(x + x1 - x0)
        right = x
        segments_end = word.instances[len(segments) - 1].bounds[2]

        # column pins
        pieces: dict[tuple, list] = {}
        for instance in word.instances:
            for pin in instance.placement.pins:
                net = instance.nets[pin.name]
                if net.startswith(("SH", "SL")):
                    pieces.setdefault((net, pin.layer, pin.direction), []).append(instance.box(pin.box))
        for (net, layer, direction), boxes in pieces.items():
            for box in joined(boxes):
                word.pins.append(Pin(net, layer, box, direction))

        # the segments' lines, CH as far as the last part that takes it, and the rails over every part whose own
        # rails cross it whole
        cell, first = segments[1].placement, segments[0].placement
        for net, direction in (("WLA", "INPUT"), ("WLB", "INPUT"), ("MG", "INOUT")):
            box = pin_box(cell, net)
            word.pins.append(Pin(net, "Metal3", (0.0, box[1], segments_end, box[3]), direction))
        ch = pin_box(first, "CH")
        ch_end = max([segments_end] + [instance.bounds[2] for instance in word.instances if "CH" in instance.nets.values()])
        word.pins.append(Pin("CH", "Metal4", (0.0, ch[1], ch_end, ch[3]), "INPUT"))
        for name, use in (("VSS", "GROUND"), ("VDD", "POWER")):
            heights = [(box[1], box[3]) for box in (p.box for p in cell.pins if p.name == name)]
            spans = [instance.bounds for instance in word.instances if full_rails(instance, name, heights)]
            for span in joined([(box[0], 0.0, box[2], 1.0) for box in spans]):
                for y0, y1 in heights:
                    word.pins.append(Pin(name, "Metal1", (span[0], y0, span[2], y1), use=use))

        self.run_out(word, right)
        word.boundary = tuple(snap(v) for v in union([instance.bounds for instance in word.instances]))
        word.thick_oxide = union([instance.box(instance.placement.thick_oxide) for instance in word.instances
                                  if instance.placement.thick_oxide])
        self.drawn = (right, word.boundary[3] - word.boundary[1], segments_end)
        return word

    def report(self) -> str:
        if self.drawn is None:
            self.place()
        length, height, segments_end = self.drawn
        return (f"row {length:.3f} um long ({segments_end:.3f} um of cells and links) and {height:.2f} um tall, "
                f"{length * height:.1f} um2 drawn")


def full_rails(instance: Instance, name: str, heights) -> bool:
    """Whether the instance has pins of name across its whole width at each of the row's rail heights."""
    x0, _, x1, _ = instance.bounds
    boxes = [instance.box(pin.box) for pin in instance.placement.pins if pin.name == name]
    return all((x0, y0, x1, y1) in boxes for y0, y1 in heights)


def pin_box(placement: Placement, name: str):
    return next(p.box for p in placement.pins if p.name == name)


def via(word: Placement, cut: str, x: float, y: float, net: str):
    word.add(cut, (snap(x - HALF_VIA), snap(y - HALF_VIA), snap(x + HALF_VIA), snap(y + HALF_VIA)), net)


def center(box) -> tuple[float, float]:
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


@dataclass
class TcamWord(WordBase):
    """A word of bits cells in segments and their links, the sense amplifier, and the reference segment on the
    amplifier's far side, whose held result is MATCH.

    The reference segment is a mirror image of the last one: a segment's worth of cells with their columns, word
    lines and MG on VSS, so that their pull-downs stay off, and the reference link, whose precharge device charges
    REF to VREF. REF thus carries the same devices and wiring as the last segment."""

    # A comparator sized for 20 mV resolves in 2.2 ns at ss_hot in the extracted word, which leaves no room in the
    # 3 ns search, so the word takes 30 mV, the top of the range that the margin at SE allows.
    offset_target: float = fields.voltage(0.03, 0.008, 0.04, "3-sigma input-referred offset of the sense amplifier")
    # the macro hands its comparator down; when given, it takes the place of offset_target
    sa: MatchLineSA | None = dataclasses.field(default=None, metadata={"cli": False, "doc": "the sense amplifier"})

    def default_name(self) -> str:
        return f"tcam_word{self.bits}"

    def comparator(self) -> MatchLineSA:
        if self.sa is not None:
            return dataclasses.replace(self.sa, reference="external", name=f"{self.name}_sa")
        return MatchLineSA(offset_target=self.offset_target, w_in=SA_INPUT_W, reference="external", name=f"{self.name}_sa")

    def end_ports(self) -> list[str]:
        return ["SE", "VREF", "MATCH"]

    def amplifier(self) -> Placement:
        return self.comparator().place(ring=False)

    def end(self) -> list[Slot]:
        cell = self.cell()
        reference = SegmentLink(**self.sizes(), reference=True, name=f"{self.name}_link_ref").place()
        held_off = {"SH": "VSS", "SL": "VSS", "WLA": "VSS", "WLB": "VSS", "ML": "REF", "MG": "VSS", "VDD": "VDD", "VSS": "VSS"}
        slots = [Slot("XSA", self.amplifier(), {"ML": self.last, "REF": "REF", "SE": "SE", "MATCH": "MATCH",
                                               "VDD": "VDD", "VSS": "VSS"})]
        slots += [Slot(f"XR{k}", cell, held_off, mirrored=True) for k in range(self.segment)]
        slots.append(Slot("XREF", reference, {"REF": "REF", "CH": "CH", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"},
                          mirrored=True))
        return slots

    def run_out(self, word: Placement, right: float):
        instances = {instance.name: instance for instance in word.instances}

        # the reference cells' columns go down to the VSS rail under them
        for k in range(self.segment):
            instance = instances[f"XR{k}"]
            for pin in instance.placement.pins:
                if pin.name in ("SH", "SL"):
                    x, _ = center(instance.box(pin.box))
                    word.add("Metal2", (snap(x - LINE / 2), -END, snap(x + LINE / 2), 0.0), "VSS")
                    via(word, "Via1", x, 0.0, "VSS")

        # VREF from the reference link's own pin at the row's end
        link = instances["XREF"]
        for pin in link.placement.pins:
            if pin.name == "VREF":
                word.pins.append(Pin("VREF", pin.layer, link.box(pin.box), "INPUT"))

        # the amplifier's own rails, some of which may lie above the row
        amplifier = instances["XSA"]
        for pin in amplifier.placement.pins:
            if pin.name in ("VDD", "VSS"):
                word.pins.append(Pin(pin.name, pin.layer, amplifier.box(pin.box), use=pin.use))

        # SE and MATCH climb from the amplifier's Metal3 pins to Metal4 tracks that run out to the right edge. A
        # track keeps its pin's height unless it would come near CH, VREF or the other net's climb.
        metal4 = [(pin.name, pin.box) for pin in word.pins if pin.layer == "Metal4"]
        climbs = []
        for net in ("SE", "MATCH"):
            box = amplifier.box(next(p.box for p in amplifier.placement.pins if p.name == net and p.layer == "Metal3"))
            climbs.append((net, *center(box)))
        for net, x, y in sorted(climbs, key=lambda climb: -climb[1]):
            pad = (snap(x - END), snap(y - END), snap(x + END), snap(y + END))
            if clashes(pad, net, metal4):
                raise ValueError(f"{self.name}: the amplifier's {net} pin at ({x:g}, {y:g}) lies under Metal4 of another net")
            for step in range(40):
                track = snap(y + (step + 1) // 2 * TRACK * (1 if step % 2 else -1))
                jog = (snap(x - LINE / 2), min(pad[1], snap(track - END)), snap(x + LINE / 2), max(pad[3], snap(track + END)))
                run = (snap(x - END), snap(track - LINE / 2), right, snap(track + LINE / 2))
                if 0 <= run[1] and run[3] <= word_top(word) and not clashes(jog, net, metal4) and not clashes(run, net, metal4):
                    break
            else:
                raise ValueError(f"{self.name}: no Metal4 track for {net} within the row")
            via(word, "Via3", x, y, net)
            if track != y:
                word.add("Metal4", jog, net)
            word.pins.append(Pin(net, "Metal4", run, "INPUT" if net == "SE" else "OUTPUT"))
            metal4 += [(net, jog), (net, run)]


def clashes(box, net, shapes) -> bool:
    """Whether box comes within a metal space of a shape of another net."""
    space = R.mn_space
    return any(other != net and box[0] < shape[2] + space and shape[0] < box[2] + space
               and box[1] < shape[3] + space and shape[1] < box[3] + space for other, shape in shapes)


def word_top(word: Placement) -> float:
    return max(instance.bounds[3] for instance in word.instances)


@dataclass
class ReplicaWord(WordBase):
    """A word of the same cells whose chain times SE. Its bench or the macro ties every column but the first to
    VSS and drives SH0 over a stored 0, so that the first segment mismatches in every search.

    The inverter output of link tap (TAP) climbs to Metal4 and runs along the row to the timing cell at its end,
    which buffers it into SE. The segments after the tap still fall, as in a word, but nothing waits for them."""

    tap: int = fields.integer(1, 1, 7, "link whose inverter output starts SE, from 1 to one less than the segments")
    se_buffer: int = fields.integer(3, 1, 8, "fingers of the SE buffer's NMOS in the timing cell, its PMOS twice as many")
    se_driver: int = fields.integer(12, 1, 64, "fingers of the SE driver's NMOS in the timing cell, its PMOS twice as many")
    # The first cell's MS lifts MGR to about VDD less a threshold through every precharge, and the tap link's reset
    # device adds to it after each search, so wide footers clear that charge before it holds up the first segment.
    footer_w: float = fields.length(4.0, 0.30, 4.0, "width of the footer NMOS in each of the replica's links")
    tap_p_w: float = fields.length(4.0, 0.30, 4.0, "width of the tap link's inverter PMOS, which drives TAP along the row")
    tap_n_w: float = fields.length(1.0, 0.30, 4.0, "width of the tap link's inverter NMOS")

    def __post_init__(self):
        super().__post_init__()
        if self.tap >= self.segments:
            raise ValueError(f"tap = {self.tap} is not a link of a row of {self.segments} segments, allowed 1 to {self.segments - 1}")

    def default_name(self) -> str:
        return f"tcam_replica{self.bits}"

    def link_sizes(self) -> dict:
        return {"footer_w": self.footer_w}

    def end_ports(self) -> list[str]:
        return ["SE"]

    def row(self) -> list[Slot]:
        row = super().row()
        index = next(k for k, slot in enumerate(row) if slot.name == f"XL{self.tap}")
        link = SegmentLink(**self.sizes(), footer_w=self.footer_w, inverter_p_w=self.tap_p_w, inverter_n_w=self.tap_n_w,
                           tap=True, name=f"{self.name}_link_tap").place()
        row[index] = Slot(row[index].name, link, {**row[index].nets, "OUT": "TAP"})
        return row

    def end(self) -> list[Slot]:
        timing = ReplicaTiming(**self.sizes(), nf_buffer=self.se_buffer, nf_driver=self.se_driver,
                               name=f"{self.name}_timing").place()
        return [Slot("XT", timing, {"TAP": "TAP", "SE": "SE", "VDD": "VDD", "VSS": "VSS"})]

    def run_out(self, word: Placement, right: float):
        instances = {instance.name: instance for instance in word.instances}

        # TAP on Metal4 over the cells and links between the tap link and the timing cell
        link, timing = instances[f"XL{self.tap}"], instances["XT"]
        start = next(link.box(pin.box) for pin in link.placement.pins if pin.name == "OUT")
        end = next(timing.box(pin.box) for pin in timing.placement.pins if pin.name == "TAP")
        word.add("Metal4", (start[2], start[1], end[0], start[3]), "TAP")
        word.labels.append(Label("TAP", "Metal4", center((start[2], start[1], end[0], start[3]))))

        for pin in timing.placement.pins:
            if pin.name == "SE":
                word.pins.append(Pin("SE", pin.layer, timing.box(pin.box), "OUTPUT"))
