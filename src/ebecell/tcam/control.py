"""The macro's control corner: CH buffer, ENB inverter and VREF generator in one ringed block."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import fields, kit
from ..draw import HALF_VIA, snap
from ..kit import Rules as R
from ..placement import Instance, Pin, Placement
from ..prim import ring as rings
from ..prim.array import PCELL_W_MAX, TRACK, Unit, activ_width, check_sizes, draw_array
from ..sense.vref import VrefGenerator

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PORTS = ["CHIN", "CH", "EN", "ENB", "VREF", "VDD", "VSS"]
KINDS = {"CHIN": ("INPUT", "CLOCK"), "CH": ("OUTPUT", "CLOCK"), "EN": ("INPUT", "SIGNAL"),
         "ENB": ("OUTPUT", "SIGNAL"), "VREF": ("OUTPUT", "ANALOG"), "VDD": ("INOUT", "POWER"),
         "VSS": ("INOUT", "GROUND")}

# Channel at the left, one slot a net: Metal3 width, Metal4 width (0 for none), and the edge the net leaves by.
# CH and the supplies carry the buffer's edge current, so their lines are wide. CH runs between the two
# supplies, because next to ENB its strip coupled 33 fF into the replica's word lines.
CHANNEL = [("VSS", 1.5, 0.0, "bottom"), ("CH", 1.0, 1.2, "bottom"), ("VDD", 1.5, 0.0, "bottom"),
           ("ENB", TRACK, 0.5, "bottom"), ("CHB", TRACK, 0.0, None), ("CHIN", TRACK, 0.5, "top"),
           ("EN", TRACK, 0.5, "top")]
MARGIN = 0.3
SLOT_GAP = 0.3
CHANNEL_GAP = 1.0
PART_GAP = 1.0
# VREF generator lifted off the bottom edge, so that only our pins reach it
FOOT = 1.0
VREF_PIN = 0.5
VIA_PITCH = snap(R.via + R.via_space)
END = snap(HALF_VIA + R.via_endcap)
LINE_MIN = 1.0
# widest row of units, so that the parts stay within the VREF generator's width
ROW_MAX = 40.0


@dataclass
class ControlCorner:
    """CHIN buffered twice onto CH, EN inverted onto ENB for the replica's word lines, and the VREF
    generator switched by EN. Widths are totals, drawn in fingers of finger_n or finger_p."""

    first_n_w: float = fields.length(20.0, 0.30, 20.0, "width of the CH buffer's first NMOS")
    first_p_w: float = fields.length(40.0, 0.30, 40.0, "width of the CH buffer's first PMOS")
    second_n_w: float = fields.length(60.0, 1.0, 60.0, "width of the CH driver's NMOS")
    second_p_w: float = fields.length(120.0, 2.0, 120.0, "width of the CH driver's PMOS")
    enable_n_w: float = fields.length(1.0, 0.30, 10.0, "width of the ENB inverter's NMOS")
    enable_p_w: float = fields.length(2.0, 0.30, 20.0, "width of the ENB inverter's PMOS")
    finger_n: float = fields.length(1.0, 0.30, 5.0, "width of one NMOS finger")
    finger_p: float = fields.length(2.0, 0.30, 5.0, "width of one PMOS finger")
    l: float = fields.length(0.45, 0.45, 2.0, "gate length of every device")
    name: str = "tcam_control"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        rings.check_name(self.name)
        self.units = {
            "n": self.split(NMOS, "MN", [("first_n_w", "CHIN", "CHB"), ("second_n_w", "CHB", "CH"),
                                         ("enable_n_w", "EN", "ENB")]),
            "p": self.split(PMOS, "MP", [("first_p_w", "CHIN", "CHB"), ("second_p_w", "CHB", "CH"),
                                         ("enable_p_w", "EN", "ENB")]),
        }

    def split(self, device: str, prefix: str, stages) -> list[Unit]:
        """Each stage in PCells of at most PCELL_W_MAX, its fingers shared out evenly."""
        finger = self.finger_n if device == NMOS else self.finger_p
        rail = "VSS" if device == NMOS else "VDD"
        per_pcell = math.floor(PCELL_W_MAX / finger + fields.SLACK)
        found = []
        for index, (field_name, gate, drain) in enumerate(stages, start=1):
            width = getattr(self, field_name)
            count = round(width / finger)
            if abs(count * finger - width) > 1e-6:
                raise ValueError(f"{field_name} = {width:g} um is not a whole number of {finger:g} um fingers")
            fields.check_fingers(device, width, count)
            pcells = math.ceil(count / per_pcell)
            shares = [count // pcells + (1 if k < count % pcells else 0) for k in range(pcells)]
            tag = "E" if drain == "ENB" else str(index)
            for k, fingers in enumerate(shares):
                check_sizes(device, finger, self.l, fingers)
                unit_name = f"{prefix}{tag}" if pcells == 1 else f"{prefix}{tag}_{k}"
                found.append(Unit(unit_name, fingers, gate, drain, rail))
        return found

    def place(self) -> Placement:
        vref = VrefGenerator(name=f"{self.name}_vref").place()
        parts = [(vref, ["EN", "VDD", "VSS"]),
                 (self.part("n"), ["CHIN", "CHB", "CH", "EN", "ENB", "VSS"]),
                 (self.part("p"), ["CHIN", "CHB", "CH", "EN", "ENB", "VDD"])]
        return assemble(self.name, parts, repr(self))

    def part(self, polarity: str) -> Placement:
        device, finger, rail, ring = {"n": (NMOS, self.finger_n, "VSS", "ptap"),
                                      "p": (PMOS, self.finger_p, "VDD", "ntap")}[polarity]
        ports = ["CHIN", "CHB", "CH", "EN", "ENB", rail]

        # CH nearest the row, and the rail between CHB and ENB
        order = (["CH", "CHB", rail, "ENB"], ["CHB", "CHIN", "EN"])
        return draw_array(f"{self.name}_{polarity}mos", ports, device, finger, self.l,
                          rows_of(self.units[polarity], self.l), ring, repr(self), order=order)


def rows_of(units: list[Unit], l: float) -> list[list[Unit]]:
    rows: list[list[Unit]] = [[]]
    used = 0.0
    for unit in units:
        width = activ_width(l, unit.fingers)
        if rows[-1] and used + R.activ_space + width > ROW_MAX:
            rows.append([])
            used = 0.0
        used = width if not rows[-1] else used + R.activ_space + width
        rows[-1].append(unit)
    return rows


def assemble(name: str, parts, comment: str) -> Placement:
    """The parts stacked bottom up right of the channel. Each port of a part is taken from its leftmost
    Metal2 by a stub to a Via2 on its net's Metal3 line, and the nets that leave the block climb to
    Metal4 strips that reach the top or bottom edge."""
    block = Placement(name=name, ports=list(PORTS), boundary=(0.0, 0.0, 1.0, 1.0), comment=comment)

    # channel slots
    slot = {}
    x = MARGIN
    for net, metal3, metal4, edge in CHANNEL:
        width = max(metal3, metal4)
        slot[net] = (snap(x + width / 2), metal3, metal4, edge)
        x = snap(x + width + SLOT_GAP)
    column = snap(x - SLOT_GAP + CHANNEL_GAP)

    # parts and their stubs
    taps: dict[str, list[float]] = {net: [] for net in slot}
    y = FOOT
    right = column
    for part, nets in parts:
        x0, y0, x1, y1 = part.boundary
        dx, dy = snap(column - x0), snap(y - y0)
        block.instances.append(Instance(f"X{part.name}", part, (dx, dy), {port: port for port in part.ports}))
        for net in nets:
            boxes = [s.box for s in part.shapes if s.layer == "Metal2" and s.net == net]
            if not boxes:
                raise ValueError(f"{part.name} has no Metal2 on its port {net}")
            box = min(boxes, key=lambda b: b[0])
            track = snap((box[1] + box[3]) / 2 + dy)
            line_x = slot[net][0]
            reach = snap(box[0] + dx + min(TRACK, box[2] - box[0]))
            block.add("Metal2", (snap(line_x - END), snap(track - TRACK / 2), reach, snap(track + TRACK / 2)), net)
            via(block, "Via2", line_x, track, net)
            taps[net].append(track)
        right = max(right, snap(x1 + dx))
        y = snap(y + (y1 - y0) + PART_GAP)
    top = snap(y - PART_GAP)

    # channel lines, and Metal4 strips from the lines to their edge
    for net, (line_x, metal3, metal4, edge) in slot.items():
        low, high = snap(min(taps[net]) - END), snap(max(taps[net]) + END)
        if high - low < LINE_MIN:
            high = snap(low + LINE_MIN)
        if metal4 == 0.0 and edge == "bottom":
            low = 0.0
        line = (snap(line_x - metal3 / 2), low, snap(line_x + metal3 / 2), high)
        block.add("Metal3", line, net)
        if metal4 == 0.0:
            if edge:
                block.pins.append(Pin(net, "Metal3", line, *KINDS[net]))
            continue
        strip = (snap(line_x - metal4 / 2), 0.0 if edge == "bottom" else low,
                 snap(line_x + metal4 / 2), high if edge == "bottom" else top)
        block.add("Metal4", strip, net)
        block.pins.append(Pin(net, "Metal4", strip, *KINDS[net]))
        for via_x in across(line_x, min(metal3, metal4)):
            for via_y in along(low, high):
                via(block, "Via3", via_x, via_y, net)

    # VREF leaves on Metal4 from the foot of the generator's own line
    vref = block.instances[0]
    (line,) = [pin.box for pin in vref.placement.pins if pin.name == "VREF"]
    line = vref.box(line)
    line_x = snap((line[0] + line[2]) / 2)
    vias = [snap(line[1] + END + k * VIA_PITCH) for k in range(3)]
    strip = (snap(line_x - VREF_PIN / 2), 0.0, snap(line_x + VREF_PIN / 2), snap(vias[-1] + END))
    block.add("Metal4", strip, "VREF")
    block.pins.append(Pin("VREF", "Metal4", strip, *KINDS["VREF"]))
    for via_y in vias:
        via(block, "Via3", line_x, via_y, "VREF")

    block.boundary = (0.0, 0.0, right, top)
    return block


def along(low: float, high: float) -> list[float]:
    """Via centres along a line from low to high, at most 2 um apart, with the line's end cap kept."""
    first, last = snap(low + END), snap(high - END)
    count = max(2, math.ceil((last - first) / 2.0) + 1)
    step = (last - first) / (count - 1)
    return [snap(first + k * step) for k in range(count)]


def across(middle: float, width: float) -> list[float]:
    """Via columns that fit a line of this width, centred on it."""
    count = max(1, math.floor((width - 2 * R.mn_over_via - R.via) / VIA_PITCH) + 1)
    return [snap(middle + (k - (count - 1) / 2) * VIA_PITCH) for k in range(count)]


def via(place: Placement, layer: str, x: float, y: float, net: str):
    place.add(layer, (snap(x - HALF_VIA), snap(y - HALF_VIA), snap(x + HALF_VIA), snap(y + HALF_VIA)), net)
