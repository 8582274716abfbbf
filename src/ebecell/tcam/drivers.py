"""The column drivers: a plain buffer of two inverters for every SH and SL line, in one row under the word's columns."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields, kit
from ..draw import HALF_CONT, HALF_VIA, snap, snap_up, um
from ..kit import Rules as R
from ..placement import Box, Device, Pin, Placement
from ..prim import ring as rings
from .cell import check_name
from .layout import STRIP
from .link_layout import (BAR, GATE_PAD_IN, GATE_PAD_OUT, GATE_PAD_Y, GATE_POLY, GATE_VIA, LINE, PCELLS, ROW_PAD_X,
                          ROW_PAD_Y, TRACK, VIA_END, Turned, pitch_of)
from .word import TcamWord

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
LENGTH = 0.45

# the PMOS PCell draws its pSD this far past its Activ, along the fingers and across them
PSD_ALONG = 0.40
PSD_ACROSS = R.psd_over_pactiv
# ptap Activ to NWell and NWell past the ntap Activ, both for thick oxide
RING_GAP = snap(R.nwell_to_ptap + R.nwell_over_ntap)


@dataclass(frozen=True)
class Stage:
    """One device of a buffer: its role, model, total width, fingers, and the nets of its rail rows and other rows."""

    role: str
    model: str
    w: float
    nf: int
    rail: str
    other: str
    gate: str

    @property
    def finger(self) -> float:
        return snap(self.w / self.nf)


@dataclass
class ColumnDrivers:
    """A buffer for each column line of a word of bits cells: SHb drives CSHb and SLb drives CSLb through two
    inverters. The outputs leave at the top on the x of the word's column lines, the inputs at the bottom."""

    bits: int = fields.integer(16, 2, 16, "bits of the word above, two column lines each")
    segment: int = fields.integer(4, 1, 8, "cells a match-line segment of the word above")
    input_n_w: float = fields.length(2.0, 0.30, 4.0, "total width of the input inverter's NMOS")
    input_n_nf: int = fields.integer(1, 1, 8, "fingers of the input inverter's NMOS")
    input_p_w: float = fields.length(4.0, 0.30, 8.0, "total width of the input inverter's PMOS")
    input_p_nf: int = fields.integer(2, 1, 8, "fingers of the input inverter's PMOS")
    # The output stage writes the 16 latches of a column at once when the array is initialised, which the
    # stand-in drivers of the word benches do at these sizes, so they are the smallest allowed.
    driver_n_w: float = fields.length(4.0, 4.0, 10.0, "total width of the output inverter's NMOS")
    driver_n_nf: int = fields.integer(2, 1, 8, "fingers of the output inverter's NMOS")
    driver_p_w: float = fields.length(8.0, 8.0, 10.0, "total width of the output inverter's PMOS")
    driver_p_nf: int = fields.integer(4, 1, 8, "fingers of the output inverter's PMOS")
    name: str = ""
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        self.word = TcamWord(bits=self.bits, segment=self.segment)
        self.name = self.name or f"tcam_drivers{self.bits}"
        check_name(self.name)
        for model, w, nf in ((NMOS, self.input_n_w, self.input_n_nf), (PMOS, self.input_p_w, self.input_p_nf),
                             (NMOS, self.driver_n_w, self.driver_n_nf), (PMOS, self.driver_p_w, self.driver_p_nf)):
            fields.check_fingers(model, w, nf)
        self.drawn = None

    @property
    def lines(self) -> list[str]:
        return [f"{kind}{bit}" for bit in range(self.bits) for kind in ("SH", "SL")]

    @property
    def ports(self) -> list[str]:
        return self.lines + [f"C{line}" for line in self.lines] + ["VDD", "VSS"]

    def stages(self, line: str) -> dict[str, Stage]:
        middle, out = f"{line}B", f"C{line}"
        return {"INN": Stage("INN", NMOS, self.input_n_w, self.input_n_nf, "VSS", middle, line),
                "DRN": Stage("DRN", NMOS, self.driver_n_w, self.driver_n_nf, "VSS", out, middle),
                "INP": Stage("INP", PMOS, self.input_p_w, self.input_p_nf, "VDD", middle, line),
                "DRP": Stage("DRP", PMOS, self.driver_p_w, self.driver_p_nf, "VDD", out, middle)}

    def columns(self) -> dict[str, float]:
        """The x of each column line: the centre of the word's Metal2 pin of that name."""
        word = self.word.place()
        found = {}
        for pin in word.pins:
            if pin.name in self.lines and pin.layer == "Metal2":
                found.setdefault(pin.name, snap((pin.box[0] + pin.box[2]) / 2))
        missing = [line for line in self.lines if line not in found]
        if missing:
            raise ValueError(f"{word.name} has no Metal2 pin for {', '.join(missing)}")
        self.span = self.word.drawn[2]
        return found

    def place(self) -> Placement:
        return Drawing(self).draw()

    def report(self) -> str:
        if self.drawn is None:
            self.place()
        width, height = self.drawn
        return f"{width:.3f} um wide and {height:.3f} um tall, {width * height:.1f} um2 drawn"


@dataclass
class Buffer:
    """The x of one buffer's devices and Metal2 lines: IN on the left, the output on its column, the middle node
    on the right."""

    line: str
    stages: dict[str, Stage]
    x0: float
    out_x: float
    in_x: float
    middle_x: float

    def x1(self, role: str) -> float:
        return snap(self.x0 + self.stages[role].finger)

    @property
    def left(self) -> float:
        return min(snap(self.in_x - LINE), snap(self.x0 - GATE_PAD_OUT))

    @property
    def right(self) -> float:
        ends = [self.x1(role) for role in self.stages]
        return max(snap(self.middle_x + ROW_PAD_X), snap(max(ends) + GATE_PAD_OUT))


def buffer_at(line: str, stages: dict[str, Stage], out_x: float) -> Buffer:
    # the output lands on the drains of both output devices, so it sits over the narrower one
    x0 = snap(out_x - min(stages[role].finger for role in ("DRN", "DRP")) / 2)
    in_x = snap(x0 - GATE_VIA)
    widest = max(snap(x0 + stage.finger) for stage in stages.values())
    middle_x = max(snap(widest + GATE_VIA), snap(out_x + TRACK))
    return Buffer(line, stages, x0, out_x, in_x, middle_x)


class Drawing:
    def __init__(self, drivers: ColumnDrivers):
        self.drivers = drivers
        self.place = Placement(name=drivers.name, ports=drivers.ports, boundary=(0.0, 0.0, 1.0, 1.0), comment=repr(drivers))
        self.pitch = pitch_of(LENGTH)

    def add(self, layer, x0, y0, x1, y1, net):
        return self.place.add(layer, (snap(x0), snap(y0), snap(x1), snap(y1)), net)

    def via(self, level, x, y, net):
        self.add(f"Via{level}", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA, net)

    def height(self, stage: Stage) -> float:
        return snap(2 * STRIP + stage.nf * self.pitch)

    def draw(self) -> Placement:
        drivers = self.drivers
        columns = drivers.columns()
        buffers = [buffer_at(line, drivers.stages(line), columns[line]) for line in drivers.lines]
        self.check_fit(buffers)

        # NMOS from y = 0, the input inverter's below the output inverter's
        n_low, n_high = self.pair_heights(buffers[0], "INN", "DRN", 0.0)
        nmos = self.devices(buffers, {"INN": n_low, "DRN": n_high})
        n_inner = rings.inflate(self.content(nmos, 0.0, 0.0), rings.CLEARANCE["ptap"])
        n_outer = rings.draw_ring(self.place, "ptap", n_inner)

        # PMOS above a well gap, their pSD inside the ntap ring's clearance
        p_outer_low = snap(n_outer[3] + RING_GAP)
        p_content_low = snap(p_outer_low + rings.WIDTH + rings.CLEARANCE["ntap"])
        p_low, p_high = self.pair_heights(buffers[0], "INP", "DRP", snap(p_content_low + PSD_ACROSS))
        pmos = self.devices(buffers, {"INP": p_low, "DRP": p_high})
        p_content = self.content(pmos, PSD_ALONG, PSD_ACROSS)
        p_inner = rings.inflate(p_content, rings.CLEARANCE["ntap"])
        p_outer = rings.draw_ring(self.place, "ntap", p_inner)
        self.add("pSD", *rings.inflate(p_content, rings.PSD_PAST_CONTENT), "VDD")
        well = rings.inflate(p_outer, R.nwell_over_ntap)
        self.add("NWell", *well, "VDD")

        # rails along every source row, from ring to ring
        for devices, inner, rail in ((nmos, n_inner, "VSS"), (pmos, p_inner, "VDD")):
            for y in sorted({y for net, y in self.rows(devices) if net == rail}):
                self.add("Metal1", inner[0], y - BAR, inner[2], y + BAR, rail)

        # one thick-oxide box, and the boundary from x = 0 so that the block lines up with the word
        oxide = rings.union([rings.inflate(n_outer, R.tgo_over_activ), rings.inflate(p_outer, R.tgo_over_activ), well])
        self.place.thick_oxide = oxide
        low = snap(min(oxide[1], n_outer[1] - R.psd_over_ptap))
        top = snap(max(oxide[3], well[3]))
        right = snap_up(max(oxide[2], well[2], n_outer[2] + R.psd_over_ptap))
        if right > drivers.span + 1e-6:
            raise ValueError(f"{drivers.name} is {right:.3f} um wide, past the {drivers.span:.3f} um of the word's cells "
                             f"and links")
        self.place.boundary = (0.0, low, right, top)

        # Metal2 lines: IN up from the bottom edge, the middle node on the right, the output up to the top edge
        for buffer in buffers:
            self.wires(buffer, nmos, pmos, low, top)

        # the rings' own Metal1 out to the left edge for the macro's supply vias
        for outer, rail, use in ((n_outer, "VSS", "GROUND"), (p_outer, "VDD", "POWER")):
            box = (0.0, outer[1], outer[0], outer[3])
            self.add("Metal1", *box, rail)
            self.place.pins.append(Pin(rail, "Metal1", box, use=use))

        drivers.drawn = (right, snap(top - low))
        return rings.moved(self.place, 0.0, -low)

    def check_fit(self, buffers: list[Buffer]):
        for left, right in zip(buffers, buffers[1:]):
            if left.right + R.mn_space > right.left + 1e-6:
                raise ValueError(f"the buffers of {left.line} and {right.line} overlap ({left.right - right.left + R.mn_space:.3f} um "
                                 f"short between columns {right.out_x - left.out_x:.3f} um apart); use narrower fingers")

    def pair_heights(self, buffer: Buffer, low: str, high: str, y: float) -> tuple[float, float]:
        """The bottom of the lower device's Activ and of the upper one's. They share their rail row when their
        fingers are equal."""
        first, second = buffer.stages[low], buffer.stages[high]
        if abs(first.finger - second.finger) < 1e-6:
            return y, snap(y + first.nf * self.pitch)
        return y, snap(y + self.height(first) + R.activ_space)

    def devices(self, buffers: list[Buffer], heights: dict[str, float]) -> list[tuple[Buffer, Stage, Turned]]:
        """The devices of one polarity with their gate taps, the lower one's rail row on top and the upper one's
        rail row at the bottom, so that the two meet on a rail."""
        placed = []
        for buffer in buffers:
            for role, y0 in heights.items():
                stage = buffer.stages[role]
                x0, x1 = buffer.x0, buffer.x1(role)
                params = {"w": um(stage.w), "l": um(LENGTH), "ng": str(stage.nf)}
                # R90 puts the PCell's Activ left of its origin, so the origin is the finger's right end
                self.place.devices.append(Device(f"{buffer.line}_{role}", PCELLS[stage.model], params, (x1, snap(y0)),
                                                 {"d": stage.other, "g": stage.gate, "s": stage.rail, "b": stage.rail},
                                                 stage.model, "R90"))
                device = Turned(x0, x1, snap(y0), self.pitch, stage.nf)
                placed.append((buffer, stage, device))

                # input gates tapped on the left onto IN, output gates on the right onto the middle node
                if role.startswith("IN"):
                    self.gate_tap(device, -1, buffer.in_x, stage.gate)
                else:
                    self.gate_tap(device, 1, buffer.middle_x, stage.gate)

                # drains: the input's out to the middle node, the output's under the column line
                x = buffer.middle_x if role.startswith("IN") else buffer.out_x
                for net, y in self.rows([(buffer, stage, device)]):
                    if net == stage.other:
                        self.row_via(device, y, x, net)
        return placed

    def rows(self, devices) -> list[tuple[str, float]]:
        """(net, y) of every contact row. An input device has its rail on its top row, an output device on its
        bottom row."""
        found = []
        for _, stage, device in devices:
            top_is_rail = stage.role.startswith("IN")
            for k in range(stage.nf + 1):
                rail = (stage.nf - k) % 2 == 0 if top_is_rail else k % 2 == 0
                found.append((stage.rail if rail else stage.other, device.row(k)))
        return found

    def gate_tap(self, device: Turned, side: int, x: float, net: str):
        """Poly contact past one end of the first finger, the fingers joined by poly on that side, and Metal1 out
        to a Via1 at x."""
        edge = device.x0 if side < 0 else device.x1
        y = device.gate(0)
        contact = snap(edge + side * GATE_VIA)
        half_poly = HALF_CONT + R.poly_over_cont
        self.add("GatPoly", min(edge, edge + side * GATE_POLY), y - half_poly, max(edge, edge + side * GATE_POLY),
                 y + half_poly, net)
        if device.ng > 1:
            inner, outer = edge + side * R.poly_to_activ, edge + side * GATE_POLY
            self.add("GatPoly", min(inner, outer), device.gate(0) - half_poly, max(inner, outer),
                     device.gate(device.ng - 1) + half_poly, net)
        self.add("Cont", contact - HALF_CONT, y - HALF_CONT, contact + HALF_CONT, y + HALF_CONT, net)
        inner = snap(edge + side * GATE_PAD_IN)
        outer = snap(edge + side * GATE_PAD_OUT)
        if side * (x - contact) > 1e-6:
            outer = snap(x + side * (GATE_PAD_OUT - GATE_VIA))
        self.add("Metal1", min(inner, outer), y - GATE_PAD_Y, max(inner, outer), y + GATE_PAD_Y, net)
        self.via(1, x, y, net)

    def row_via(self, device: Turned, y: float, x: float, net: str):
        self.add("Metal1", x - ROW_PAD_X, y - ROW_PAD_Y, x + ROW_PAD_X, y + ROW_PAD_Y, net)
        if x < device.x0 or x > device.x1:
            self.add("Metal1", min(x, device.x0), y - BAR, max(x, device.x1), y + BAR, net)
        self.via(1, x, y, net)

    def content(self, devices, along: float, across: float) -> Box:
        """Everything drawn so far for these devices: Activ with the PCell's implant margins, poly ends, taps and pads."""
        boxes = []
        for _, _, device in devices:
            boxes.append((snap(device.x0 - max(along, R.poly_endcap)), snap(device.y0 - across),
                          snap(device.x1 + max(along, R.poly_endcap)), snap(device.top + across)))
        low, high = min(box[1] for box in boxes), max(box[3] for box in boxes)
        boxes += [shape.box for shape in self.place.shapes if shape.layer in ("Metal1", "GatPoly", "Cont")
                  and low <= shape.box[1] and shape.box[3] <= high]
        return rings.union(boxes)

    def wires(self, buffer: Buffer, nmos, pmos, low: float, top: float):
        mine = [item for item in nmos + pmos if item[0] is buffer]
        rows = {}
        for net, y in self.rows(mine):
            rows.setdefault(net, []).append(y)
        gates = {stage.role: device.gate(0) for _, stage, device in mine}
        middle, out = buffer.stages["INN"].other, buffer.stages["DRN"].other

        # IN from the bottom edge to the PMOS gate tap
        in_box = (snap(buffer.in_x - LINE), low, snap(buffer.in_x + LINE), snap(gates["INP"] + VIA_END))
        self.place.pins.append(Pin(buffer.line, "Metal2", in_box, "INPUT"))

        # the middle node from the input NMOS drains to the output PMOS gate tap
        ys = rows[middle] + [gates["DRN"], gates["DRP"]]
        self.add("Metal2", buffer.middle_x - LINE, min(ys) - VIA_END, buffer.middle_x + LINE, max(ys) + VIA_END, middle)

        # the output from the output NMOS drains up to the top edge, on its column
        out_box = (snap(buffer.out_x - LINE), snap(min(rows[out]) - VIA_END), snap(buffer.out_x + LINE), top)
        self.place.pins.append(Pin(f"C{buffer.line}", "Metal2", out_box, "OUTPUT"))
