"""The TCAM macro: word rows, the replica row, column drivers and the control corner."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from .. import fields, kit, views
from ..draw import HALF_VIA, snap
from ..kit import Rules as R
from ..placement import Instance, Label, Pin, Placement, Shape
from ..prim.ring import inflate, union
from ..sense import MatchLineSA
from .cell import check_name
from .control import ControlCorner
from .drivers import ColumnDrivers
from .word import ReplicaWord, TcamWord

# The CH buffer, the SE driver and the VREF generator are sized for at most 16 rows of at most 16 bits
MOST_WORDS = 16
MOST_BITS = 16

# SE drives sixteen rows and its line down the side of the array: at 12 fingers the driver took 436 ps at ss_hot
SE_BUFFER = 6
SE_DRIVER = 24
GAP = 1.5                 # driver block to the first row
# The replica's rail would merge its contacts with those of the last sense amplifier's top rail into bars
REPLICA_GAP = 0.8
BUS = 1.0                 # width of the supply buses and straps
STRIP = 0.5               # width of the strips above the replica
SPINE = 0.6               # width of a vertical line on Metal5
CH_SPINE = 1.2
PITCH = 1.4               # between neighbouring strips, spines and jogs
MARGIN = 1.0              # from the last shape to the macro's edge
WL_JUMPER = -1.0          # x of the Metal2 line that ties the replica's word lines to ENB
END = snap(HALF_VIA + R.via_endcap)
OXIDE_MARGIN = 0.5


def default_sa() -> MatchLineSA:
    return MatchLineSA(w_in=2.0)


@dataclass
class TcamArray:
    """words rows of bits ternary cells with a sense amplifier each, the replica row that times SE at the far
    end of the column lines, a buffer for every column line below the rows, and the control corner (CH
    buffer, VREF generator and the replica's word-line inverter) at the right."""

    words: int = fields.integer(16, 2, MOST_WORDS, "words, one row each")
    bits: int = fields.integer(16, 2, MOST_BITS, "bits a word")
    segment: int = fields.integer(4, 1, 8, "cells a match-line segment")
    sa: MatchLineSA = dataclasses.field(default_factory=default_sa,
                                        metadata={"cli": False, "doc": "the sense amplifier of every word"})
    name: str = ""
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        if not isinstance(self.sa, MatchLineSA):
            raise ValueError(f"sa = {self.sa!r} is not a MatchLineSA")
        if self.bits % self.segment:
            raise ValueError(f"bits = {self.bits} is not a whole number of segments of {self.segment} cells")
        if self.bits // self.segment < 2:
            raise ValueError(f"bits = {self.bits} in segments of {self.segment} makes one segment; a word needs two or more")
        self.name = self.name or f"tcam{self.words}x{self.bits}"
        check_name(self.name)
        self.word = TcamWord(bits=self.bits, segment=self.segment, sa=self.sa, name=f"{self.name}_word")
        self.replica = ReplicaWord(bits=self.bits, segment=self.segment, se_buffer=SE_BUFFER, se_driver=SE_DRIVER,
                                   name=f"{self.name}_replica")
        self.drivers = ColumnDrivers(bits=self.bits, segment=self.segment, name=f"{self.name}_drivers")
        self.control = ControlCorner(name=f"{self.name}_control")
        self.drawn = None
        self.placement = None

    @property
    def ports(self) -> list[str]:
        columns = [f"{port}{bit}" for bit in range(self.bits) for port in ("SH", "SL")]
        rows = [f"WLA{k}" for k in range(self.words)] + [f"WLB{k}" for k in range(self.words)]
        return columns + rows + ["CH", "EN"] + [f"MATCH{k}" for k in range(self.words)] + ["VDD", "VSS"]

    def place(self) -> Placement:
        if self.placement is None:
            self.placement = Floorplan(self).draw()
        return self.placement

    def write_spice(self, outdir) -> Path:
        return views.write_view(self.place(), outdir, "spice")

    def write_gds(self, outdir) -> Path:
        return views.write_view(self.place(), outdir, "gds")

    def write_lef(self, outdir) -> Path:
        return views.write_view(self.place(), outdir, "lef")

    def report(self) -> str:
        if self.drawn is None:
            self.place()
        width, height = self.drawn
        return f"macro {width:.3f} by {height:.3f} um, {width * height:.0f} um2"


class Floorplan:
    """The macro drawn from the bottom up: supply buses, column drivers, word rows, replica and the strips
    above it, with the control corner to the right of the rows and its lines on Metal5."""

    def __init__(self, array: TcamArray):
        self.array = array
        self.macro = Placement(name=array.name, ports=array.ports, boundary=(0.0, 0.0, 1.0, 1.0), comment=repr(array))

    def add(self, layer, box, net):
        return self.macro.add(layer, tuple(snap(v) for v in box), net)

    def via(self, level: int, x: float, y: float, net: str):
        self.add(f"Via{level}", (x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA), net)

    def pin(self, net, layer, box, direction="INPUT", use="SIGNAL"):
        self.macro.pins.append(Pin(net, layer, tuple(snap(v) for v in box), direction, use))

    def draw(self) -> Placement:
        array, macro = self.array, self.macro
        word, replica = array.word.place(), array.replica.place()
        drivers, control = array.drivers.place(), array.control.place()
        self.word_placement, self.replica_placement = word, replica

        # column drivers at the bottom, the rows above them
        self.drivers_instance = self.instance("XDRV", drivers, (0.0, 0.0), self.driver_nets())
        self.row_base = snap(drivers.boundary[3] + GAP)
        self.pitch = snap(word.boundary[3] - word.boundary[1])
        self.rows = [self.instance(f"XW{k}", word, (0.0, snap(self.row_base + k * self.pitch)), self.word_nets(k))
                     for k in range(array.words)]
        self.replica_y = snap(self.row_base + array.words * self.pitch + REPLICA_GAP)
        self.replica_instance = self.instance("XREP", replica, (0.0, self.replica_y), self.replica_nets())

        # lines at the right of the rows
        self.row_end = max(row.bounds[2] for row in self.rows)
        x = snap(self.row_end + PITCH)
        self.spine_x = {}
        for net, width in (("SE", SPINE), ("VREF", SPINE), ("CH_ROW", CH_SPINE), ("ENB", SPINE)):
            self.spine_x[net] = (x, snap(x + width))
            x = snap(x + width + PITCH)
        control_x = snap(x + PITCH)
        self.control_instance = self.instance("XCTL", control, (snap(control_x - control.boundary[0]),
                                                                snap(self.row_base - control.boundary[1])),
                                              {"CHIN": "CH", "CH": "CH_ROW", "EN": "EN", "ENB": "ENB", "VREF": "VREF",
                                               "VDD": "VDD", "VSS": "VSS"})

        self.columns()
        self.left_supplies()
        self.replica_ties()
        self.right_lines()
        self.control_lines()
        self.edge_pins()

        macro.boundary = self.boundary
        # a block that draws its thick oxide below its own level is covered with room past its outer Activ
        macro.thick_oxide = union([instance.box(instance.placement.thick_oxide) if instance.placement.thick_oxide
                                   else inflate(instance.bounds, OXIDE_MARGIN) for instance in macro.instances])
        macro.merged_obstructions = True
        x0, y0, x1, y1 = macro.boundary
        array.drawn = (x1 - x0, y1 - y0)
        return moved(macro, -x0, -y0)

    def instance(self, name, placement, origin, nets) -> Instance:
        instance = Instance(name, placement, origin, nets)
        self.macro.instances.append(instance)
        return instance

    # nets of each instance
    def driver_nets(self) -> dict[str, str]:
        nets = {"VDD": "VDD", "VSS": "VSS"}
        for bit in range(self.array.bits):
            for port in ("SH", "SL"):
                nets[f"{port}{bit}"] = f"{port}{bit}"
                nets[f"C{port}{bit}"] = f"C{port}{bit}"
        return nets

    def word_nets(self, k: int) -> dict[str, str]:
        nets = {f"{port}{bit}": f"C{port}{bit}" for bit in range(self.array.bits) for port in ("SH", "SL")}
        nets.update(WLA=f"WLA{k}", WLB=f"WLB{k}", CH="CH_ROW", MG=f"MG{k}", SE="SE", VREF="VREF", MATCH=f"MATCH{k}",
                    VDD="VDD", VSS="VSS")
        return nets

    def replica_nets(self) -> dict[str, str]:
        """The replica's word lines write 0 into every cell while EN is low. Awake, SH0 sits at VREF over that 0,
        so the first cell mismatches every search with its key held, which is the slower key case; the other
        columns keep searching 0 and never mismatch. VREF comes up long after ENB has closed the word lines."""
        nets = {}
        for bit in range(self.array.bits):
            nets[f"SH{bit}"] = "VREF" if bit == 0 else "VSS"
            nets[f"SL{bit}"] = "VDD"
        nets.update(WLA="ENB", WLB="ENB", CH="CH_ROW", MG="MGR", SE="SE", VDD="VDD", VSS="VSS")
        return nets

    # column lines from the drivers up through every row
    def columns(self):
        drivers = self.drivers_instance
        tops = {}
        for pin in drivers.placement.pins:
            if pin.name.startswith(("CSH", "CSL")):
                x0, _, x1, y1 = drivers.box(pin.box)
                tops[pin.name] = (x0, x1, y1)
        cell_height = self.pitch / 2
        for net, (x0, x1, top) in tops.items():
            self.add("Metal2", (x0, top, x1, self.row_base), net)
            for row in self.rows[:-1]:
                y = row.origin[1]
                self.add("Metal2", (x0, snap(y + cell_height), x1, snap(y + self.pitch)), net)

    # supply straps at the left, joined to every row's rails, the drivers and the buses below
    def left_supplies(self):
        self.strap_x = {"VSS": (-4.0, -3.0), "VDD": (-6.0, -5.0)}
        self.bus_y = {"VSS": (-5.0, -4.0), "VDD": (-3.0, -2.0)}
        self.bottom = -6.0
        rows = self.rows + [self.replica_instance]
        for instance in rows + [self.drivers_instance]:
            for pin in instance.placement.pins:
                if pin.name not in ("VDD", "VSS") or pin.layer != "Metal1":
                    continue
                x0, y0, x1, y1 = instance.box(pin.box)
                if x0 > 0.0:
                    continue
                strap = self.strap_x[pin.name]
                self.add("Metal1", (strap[0], y0, x0 + 0.5, y1), pin.name)
                x, y = (strap[0] + strap[1]) / 2, (y0 + y1) / 2
                if y1 - y0 < R.via + 2 * R.m1_over_via:
                    half = HALF_VIA + R.via_endcap
                    self.add("Metal1", (x - half, y - half, x + half, y + half), pin.name)
                self.via(1, x, y, pin.name)

    # the replica's columns and word lines, tied by strips of Metal3 above it
    def replica_ties(self):
        replica = self.replica_instance
        top = snap(self.replica_y + self.pitch / 2)
        self.strip_y = {}
        y = snap(top + 0.6)
        for net in ("CH_ROW", "VREF", "ENB", "VSS", "VDD"):
            self.strip_y[net] = (y, snap(y + STRIP))
            y = snap(y + STRIP + 0.5)
        self.top = snap(y + MARGIN)

        # strips from the left straps or the jumper to their spines
        lefts = {"CH_ROW": 1.5, "VREF": 5.0, "ENB": WL_JUMPER - END, "VSS": self.strap_x["VSS"][0], "VDD": self.strap_x["VDD"][0]}
        last_column = max(replica.box(p.box)[2] for p in replica.placement.pins if p.name.startswith(("SH", "SL")))
        for net, (y0, y1) in self.strip_y.items():
            right = self.spine_x[net][1] if net in self.spine_x else snap(last_column + 0.5)
            self.add("Metal3", (lefts[net], y0, right, y1), net)
        for net in ("VSS", "VDD"):
            x0, x1 = self.strap_x[net]
            self.via(2, (x0 + x1) / 2, sum(self.strip_y[net]) / 2, net)

        # columns up to their strips
        for pin in replica.placement.pins:
            if pin.layer != "Metal2" or not pin.name.startswith(("SH", "SL")):
                continue
            net = replica.nets[pin.name]
            x0, _, x1, y1 = replica.box(pin.box)
            y0s, y1s = self.strip_y[net]
            self.add("Metal2", (x0, y1, x1, y1s), net)
            self.via(2, (x0 + x1) / 2, (y0s + y1s) / 2, net)

        # the replica's CH line up to its strip at the row's start
        ch = next(replica.box(p.box) for p in replica.placement.pins if p.name == "CH")
        x = 2.0
        y0s, y1s = self.strip_y["CH_ROW"]
        self.add("Metal4", (x - END, ch[1], x + END, y1s), "CH_ROW")
        self.via(3, x, (y0s + y1s) / 2, "CH_ROW")

        # both word lines to ENB through a jumper on Metal2 left of the row
        jumper = (WL_JUMPER - LINE_HALF, WL_JUMPER + LINE_HALF)
        ys = []
        for name in ("WLA", "WLB"):
            box = next(replica.box(p.box) for p in replica.placement.pins if p.name == name)
            self.add("Metal3", (WL_JUMPER - END, box[1], box[0] + 0.5, box[3]), "ENB")
            ys.append((box[1] + box[3]) / 2)
        y_enb = sum(self.strip_y["ENB"]) / 2
        self.add("Metal2", (jumper[0] - 0.0, min(ys) - END, jumper[1], y_enb + END), "ENB")
        for y in ys + [y_enb]:
            self.via(2, WL_JUMPER, y, "ENB")

    # each row's CH, SE and VREF to its spine, MATCH out to the right edge over the control corner
    def right_lines(self):
        self.right = snap(self.control_instance.bounds[2] + MARGIN)
        spine_span = {net: [] for net in self.spine_x}
        for instance in self.rows:
            for pin in instance.placement.pins:
                if pin.layer != "Metal4" or pin.name not in ("CH", "SE", "VREF", "MATCH"):
                    continue
                net = instance.nets[pin.name]
                x0, y0, x1, y1 = instance.box(pin.box)
                y = (y0 + y1) / 2
                if net.startswith("MATCH"):
                    turn = snap(self.spine_x["ENB"][1] + PITCH)
                    back = snap(self.right - 1.0)
                    self.add("Metal4", (x1 - 0.5, y0, turn + END, y1), net)
                    self.via(4, turn, y, net)
                    self.add("Metal5", (turn - END, y0, back + END, y1), net)
                    self.via(4, back, y, net)
                    self.add("Metal4", (back - END, y0, back + END, y1), net)
                    self.pin(net, "Metal4", (back + END, y0, self.right, y1), "OUTPUT")
                    continue
                s0, s1 = self.spine_x[net]
                self.add("Metal4", (x1 - 0.5, y0, s1, y1), net)
                self.via(4, (s0 + s1) / 2, y, net)
                spine_span[net].append(y)

        # SE from the replica's timing cell
        replica = self.replica_instance
        se = next(replica.box(p.box) for p in replica.placement.pins if p.name == "SE")
        s0, s1 = self.spine_x["SE"]
        self.add("Metal4", (se[2] - 0.5, se[1], s1, se[3]), "SE")
        self.via(4, (s0 + s1) / 2, (se[1] + se[3]) / 2, "SE")
        spine_span["SE"].append((se[1] + se[3]) / 2)

        # CH, VREF and ENB reach their strips above the replica through Via4 and Via3
        for net in ("CH_ROW", "VREF", "ENB"):
            s0, s1 = self.spine_x[net]
            y0, y1 = self.strip_y[net]
            x, y = (s0 + s1) / 2, (y0 + y1) / 2
            self.add("Metal4", (s0, y0, s1, y1), net)
            self.via(3, x, y, net)
            self.via(4, x, y, net)
            spine_span[net].append(y)
        self.spine_span = spine_span

    # the control corner's outputs drop on Metal4, turn on Metal5 to their spines, and its supplies drop to the buses
    def control_lines(self):
        corner = self.control_instance
        pins = {}
        for pin in corner.placement.pins:
            pins.setdefault(pin.name, []).append(corner.box(pin.box))
        floor = corner.bounds[1]
        # the spine farthest right turns highest, so that no turn crosses another spine
        turns = {"ENB": floor - 2.0, "CH_ROW": floor - 2.0 - PITCH, "VREF": floor - 2.0 - 2 * PITCH}
        for port, net in (("ENB", "ENB"), ("CH", "CH_ROW"), ("VREF", "VREF")):
            x0, y0, x1, _ = min(pins[port], key=lambda box: box[1])
            x = (x0 + x1) / 2
            turn = turns[net]
            half = (CH_SPINE if net == "CH_ROW" else SPINE) / 2
            self.add("Metal4", (x0, turn - half, x1, y0 + 0.01), net)
            self.via(4, x, turn, net)
            s0, s1 = self.spine_x[net]
            self.add("Metal5", (s0, turn - half, x + half, turn + half), net)
            self.spine_span[net].append(turn)
        for net, ys in self.spine_span.items():
            s0, s1 = self.spine_x[net]
            half = (s1 - s0) / 2
            self.add("Metal5", (s0, min(ys) - half, s1, max(ys) + half), net)

        # supplies: Metal3 pin, Via3, Metal4 down to the bus, Via3
        for net in ("VDD", "VSS"):
            x0, y0, x1, _ = min(pins[net], key=lambda box: box[1])
            x = (x0 + x1) / 2
            b0, b1 = self.bus_y[net]
            self.add("Metal3", (x0, y0 - 1.0, x1, y0 + 0.01), net)
            self.via(3, x, y0 - 0.5, net)
            self.add("Metal4", (x - 0.5, b0, x + 0.5, y0 - 0.5 + END), net)
            self.via(3, x, (b0 + b1) / 2, net)
            self.bus_right = max(getattr(self, "bus_right", 0.0), x + 0.5)
        for net in ("VDD", "VSS"):
            b0, b1 = self.bus_y[net]
            s0, s1 = self.strap_x[net]
            self.add("Metal3", (s0, b0, self.bus_right, b1), net)
            self.via(2, (s0 + s1) / 2, (b0 + b1) / 2, net)

    # pins at the macro's edges
    def edge_pins(self):
        left = snap(self.strap_x["VDD"][0] - MARGIN)
        self.left = left
        for instance, k in zip(self.rows, range(len(self.rows))):
            for name in ("WLA", "WLB"):
                box = next(instance.box(p.box) for p in instance.placement.pins if p.name == name)
                self.pin(f"{name}{k}", "Metal3", (left, box[1], box[0], box[3]))
        for pin in self.drivers_instance.placement.pins:
            if pin.name.startswith(("SH", "SL")):
                x0, y0, x1, _ = self.drivers_instance.box(pin.box)
                self.pin(pin.name, "Metal2", (x0, self.bottom, x1, y0))
        corner = self.control_instance
        for port, net in (("CHIN", "CH"), ("EN", "EN")):
            x0, _, x1, y1 = max((corner.box(p.box) for p in corner.placement.pins if p.name == port), key=lambda box: box[3])
            self.pin(net, "Metal4", (x0, y1, x1, self.boundary[3]))
        for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
            s0, s1 = self.strap_x[net]
            self.pin(net, "Metal2", (s0, self.bottom, s1, self.strip_y[net][1]), "INOUT", use)

    @property
    def boundary(self):
        return (self.left, self.bottom, self.right, max(self.top, snap(self.control_instance.bounds[3] + MARGIN)))


LINE_HALF = R.mn_width / 2


def moved(placement: Placement, dx: float, dy: float) -> Placement:
    """The placement shifted so that its boundary starts where the LEF's origin is, at 0 0."""
    def box(b):
        return (snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy))

    placement.shapes = [Shape(shape.layer, box(shape.box), shape.net) for shape in placement.shapes]
    placement.pins = [Pin(pin.name, pin.layer, box(pin.box), pin.direction, pin.use) for pin in placement.pins]
    placement.labels = [Label(label.text, label.layer, (snap(label.at[0] + dx), snap(label.at[1] + dy)))
                        for label in placement.labels]
    placement.instances = [Instance(i.name, i.placement, (snap(i.origin[0] + dx), snap(i.origin[1] + dy)), i.nets,
                                    i.orientation) for i in placement.instances]
    placement.boundary = box(placement.boundary)
    if placement.thick_oxide:
        placement.thick_oxide = box(placement.thick_oxide)
    return placement
