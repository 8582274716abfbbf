"""The VREF generator: a switched divider of equal rppd units that holds VREF a fixed fraction of VDD below VDD."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import fields, kit
from ..draw import HALF_CONT, HALF_VIA, snap, um
from ..kit import Rules as R
from ..placement import Device, Instance, Pin, Placement
from ..prim import ring as rings
from ..prim.array import PAD_Y, TRACK, TRACK_PITCH, Unit, check_sizes, draw_array, via

PORTS = ["EN", "VREF", "VDD", "VSS"]
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# We use rppd rather than rhigh. The kit gives it a third of rhigh's sheet mismatch (1.5% against 5%),
# and 10 kohm units of it put 0.6 mV of sigma on the step, where rhigh would put several mV.

# rppd PCell: pad centres beyond the body, pad half height and inset, and the outline it draws
RPPD_PAD = 0.28
RPPD_PAD_HALF = 0.15
RPPD_PAD_INSET = 0.02
RPPD_OUTLINE_X = 0.20
RPPD_OUTLINE_Y = 0.61
TRACK_GAP = 0.30
# SalBlock is drawn 0.2 um past the body on both sides and must keep 0.42 um (Sal.b) to the next one
RPPD_SPACE = snap(2 * RPPD_OUTLINE_X + 0.42)

# The decoupling capacitor comes in units of one PCell with 100 um2 of gate. Near 3.2 V the gate of
# sg13_hv_nmos gives 4.43 fF/um2 of drawn area at tt (4.25 at ss_hot, 4.62 at ff_cold), overlaps included.
DECAP_FINGER = 5.0
DECAP_FINGERS = 2
DECAP_L = 10.0
COX_FF_PER_UM2 = 4.43
DECAP_UNIT_FF = DECAP_FINGER * DECAP_FINGERS * DECAP_L * COX_FF_PER_UM2
DECAP_PER_ROW = 2

# inverter and discharge device
LOGIC_W = 1.0
LOGIC_L = 0.45
SWITCH_L = 0.40
SWITCH_PCELL_MAX = 10.0
SWITCH_FINGERS = 4

OTHER = {"bottom": "top", "top": "bottom"}

# parts stacked bottom up at the right of a Metal3 channel with one line a net
PART_GAP = 1.0
CHANNEL_GAP = 1.0
NETS = ["EN", "ENB", "TOP", "VREF", "VDD", "VSS"]
KINDS = {"EN": ("INPUT", "SIGNAL"), "VREF": ("OUTPUT", "ANALOG"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


def same(*nets: str) -> dict[str, str]:
    return {net: net for net in nets}


@dataclass
class VrefGenerator:
    """VREF = VDD (units - 1) / units from a divider switched by EN, with VREF discharged while EN is low."""

    units: int = fields.integer(33, 16, 64, "equal rppd units of the divider, one of them between the top and VREF")
    r_width: float = fields.length(0.5, 0.5, 2.0, "width of one rppd unit")
    r_length: float = fields.length(19.2, 5.0, 40.0, "length of one rppd unit, straight")
    switch_w: float = fields.length(80.0, 10.0, 120.0, "total width of the PMOS enable switch")
    decap: float = fields.capacitance(8000.0, 500.0, 20000.0, "NMOS gate capacitance on VREF")
    name: str = "vref"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        rings.check_name(self.name)
        self.switch_pcells = math.ceil(self.switch_w / SWITCH_PCELL_MAX - fields.SLACK)
        self.switch_finger = self.switch_w / (self.switch_pcells * SWITCH_FINGERS)
        fields.check_fingers(PMOS, self.switch_w, self.switch_pcells * SWITCH_FINGERS)
        check_sizes(PMOS, self.switch_finger, SWITCH_L, SWITCH_FINGERS)
        self.decap_units = max(1, round(self.decap / DECAP_UNIT_FF))

    def place(self) -> Placement:
        parts = [(self.divider(), same("TOP", "VREF", "VSS")),
                 (self.capacitor(), same("VREF", "VSS")),
                 (self.nmos(), same("EN", "ENB", "VREF", "VSS")),
                 (self.pmos(), same("EN", "ENB", "TOP", "VDD"))]
        return stack(self.name, PORTS, parts, repr(self))

    # parts

    def divider(self) -> Placement:
        return divider(f"{self.name}_divider", self.units, self.r_width, self.r_length, repr(self))

    def capacitor(self) -> Placement:
        units = [Unit(f"C{k}", DECAP_FINGERS, "VREF", "VSS", "VSS") for k in range(self.decap_units)]
        rows = [units[k:k + DECAP_PER_ROW] for k in range(0, len(units), DECAP_PER_ROW)]

        # Two units side by side put N+ Activ in the middle of the row farther than 20 um (LU.b) from
        # the ring, so a ptap column runs between them.
        tie = 1 if len(units) > 1 else 0
        return draw_array(f"{self.name}_decap", ["VREF", "VSS"], NMOS, DECAP_FINGER, DECAP_L, rows, "ptap", repr(self),
                          tie_after=tie)

    def nmos(self) -> Placement:
        row = [Unit("INN", 1, "EN", "ENB", "VSS"), Unit("DIS", 1, "ENB", "VREF", "VSS")]
        return draw_array(f"{self.name}_nmos", ["EN", "ENB", "VREF", "VSS"], NMOS, LOGIC_W, LOGIC_L, [row], "ptap",
                          repr(self))

    def pmos(self) -> Placement:
        row = [Unit("INP", 1, "EN", "ENB", "VDD")]
        row += [Unit(f"SW{k}", SWITCH_FINGERS, "ENB", "TOP", "VDD") for k in range(self.switch_pcells)]
        return draw_array(f"{self.name}_pmos", ["EN", "ENB", "TOP", "VDD"], PMOS, self.switch_finger, SWITCH_L, [row],
                          "ntap", repr(self))


def divider(name: str, units: int, width: float, length: float, comment: str) -> Placement:
    """units rppd bodies in one row between two shorted dummies. The unit above VREF sits in the middle,
    so that a gradient along the row moves it as much as the mean of the rest. The chain runs from it
    to the left end, and a link track carries it on from its right neighbour to the right end."""
    place = Placement(name=name, ports=["TOP", "VREF", "VSS"], boundary=(0.0, 0.0, 1.0, 1.0), comment=comment)
    pitch = snap(width + RPPD_SPACE)
    slots = units + 2
    middle = slots // 2
    params = {"w": um(width), "l": um(length), "b": "0", "ps": "0.18u"}

    def x_of(slot):
        return snap(slot * pitch)

    def pad(slot, side):
        y = snap(length + RPPD_PAD) if side == "top" else -RPPD_PAD
        return (snap(x_of(slot) + RPPD_PAD_INSET), snap(y - RPPD_PAD_HALF),
                snap(x_of(slot) + width - RPPD_PAD_INSET), snap(y + RPPD_PAD_HALF))

    # Unit k of the chain enters at its bottom head when k is even, so that neighbours in the chain
    # meet at one height and a short Metal1 jumper joins them.
    left = list(range(middle - 1, 0, -1))
    chain = left + list(range(middle + 1, slots - 1))
    nodes = ["VREF", *[f"N{k}" for k in range(1, len(chain))], "VSS"]
    entry = ["bottom" if k % 2 == 0 else "top" for k in range(len(chain))]
    heads = {slot: {"bottom": "VSS", "top": "VSS"} for slot in (0, slots - 1)}
    heads[middle] = {"bottom": "VREF", "top": "TOP"}
    names = {0: "RDUM0", slots - 1: "RDUM1", middle: "RTOP"}
    for k, slot in enumerate(chain):
        heads[slot] = {entry[k]: nodes[k], OTHER[entry[k]]: nodes[k + 1]}
        names[slot] = f"R{k + 1}"
    for slot in range(slots):
        nets = {"plus": heads[slot]["bottom"], "minus": heads[slot]["top"], "b": "VSS"}
        place.devices.append(Device(name=names[slot], pcell="rppd", model="rppd", params=dict(params),
                                    origin=(x_of(slot), 0.0), nets=nets))

    # head jumpers between neighbours, and the dummies shorted over their bodies
    link = []
    for k, slot in enumerate(chain):
        before = middle if k == 0 else chain[k - 1]
        if abs(slot - before) == 1:
            first, second = pad(min(slot, before), entry[k]), pad(max(slot, before), entry[k])
            place.add("Metal1", (first[0], first[1], second[2], first[3]), nodes[k])
        else:
            link = [(before, entry[k]), (slot, entry[k])]
    for slot in (0, slots - 1):
        low, high = pad(slot, "bottom"), pad(slot, "top")
        place.add("Metal1", (low[0], low[1], low[2], high[3]), "VSS")

    # tracks below and above the row, nearest first, each with Metal1 drops from its heads
    last = OTHER[entry[-1]]
    taps = {"VREF": [(middle, "bottom")], "TOP": [(middle, "top")], nodes[len(left)]: link,
            "VSS": [(chain[-1], last), (0, last), (slots - 1, last)]}
    sides = {"bottom": ["VREF"], "top": ["TOP"]}
    sides[link[0][1]].append(nodes[len(left)])
    sides[last].append("VSS")
    left_x = -RPPD_OUTLINE_X
    right_x = snap(x_of(slots - 1) + width + RPPD_OUTLINE_X)
    half = TRACK / 2
    tracks = {}
    for side, nets in sides.items():
        for k, net in enumerate(nets):
            offset = snap(RPPD_OUTLINE_Y + TRACK_GAP + k * TRACK_PITCH)
            y = -offset if side == "bottom" else snap(length + offset)
            tracks[net] = (left_x, snap(y - half), right_x, snap(y + half))
            for slot, head_side in taps[net]:
                head = pad(slot, head_side)
                x = snap((head[0] + head[2]) / 2)
                near = head[1] if head_side == "bottom" else head[3]
                low, high = (y - PAD_Y, near) if head_side == "bottom" else (near, y + PAD_Y)
                place.add("Metal1", (snap(x - HALF_CONT), snap(low), snap(x + HALF_CONT), snap(high)), net)
                via(place, x, y, net)
    content = rings.union([(left_x, -RPPD_OUTLINE_Y, right_x, snap(length + RPPD_OUTLINE_Y)),
                           *[(b[0], snap(b[1] + half - PAD_Y), b[2], snap(b[3] - half + PAD_Y)) for b in tracks.values()]])

    # VSS reaches over the ring's strap on both sides
    inner = rings.inflate(content, rings.CLEARANCE["ptap"])
    ring_x = (snap(inner[0] - rings.WIDTH / 2), snap(inner[2] + rings.WIDTH / 2))
    for net, box in tracks.items():
        if net == "VSS":
            box = (snap(ring_x[0] - PAD_Y), box[1], snap(ring_x[1] + PAD_Y), box[3])
            for x in ring_x:
                via(place, x, snap((box[1] + box[3]) / 2), "VSS")
        place.add("Metal2", box, net)
        if net in ("TOP", "VREF"):
            place.pins.append(Pin(net, "Metal2", box))
    return rings.finish(place, content, None, "ptap")


def stack(name: str, ports: list[str], parts, comment: str) -> Placement:
    """Each port of a part is taken from its leftmost Metal2 shape by a Metal2 stub to a Via2 on its
    net's line in the channel. The ports' lines run the whole height and carry the pins."""
    block = Placement(name=name, ports=list(ports), boundary=(0.0, 0.0, 1.0, 1.0), comment=comment)
    used = [net for net in NETS if any(net in nets.values() for _, nets in parts)]
    end = snap(HALF_VIA + R.via_endcap)
    line_x = {net: snap(end + k * TRACK_PITCH) for k, net in enumerate(used)}
    column = snap(line_x[used[-1]] + TRACK / 2 + CHANNEL_GAP)
    half = TRACK / 2

    # parts and their stubs
    taps: dict[str, list[float]] = {net: [] for net in used}
    y = 0.0
    right = column
    for part, nets in parts:
        x0, y0, x1, y1 = part.boundary
        dx, dy = snap(column - x0), snap(y - y0)
        block.instances.append(Instance(f"X{part.name}", part, (dx, dy), dict(nets)))
        for port in part.ports:
            net = nets[port]
            boxes = [s.box for s in part.shapes if s.layer == "Metal2" and s.net == port]
            if not boxes:
                raise ValueError(f"{part.name} has no Metal2 on its port {port}")
            box = min(boxes, key=lambda b: b[0])
            track = snap((box[1] + box[3]) / 2 + dy)
            reach = snap(box[0] + dx + min(TRACK, box[2] - box[0]))
            block.add("Metal2", (snap(line_x[net] - end), snap(track - half), reach, snap(track + half)), net)
            block.add("Via2", (snap(line_x[net] - HALF_VIA), snap(track - HALF_VIA), snap(line_x[net] + HALF_VIA),
                               snap(track + HALF_VIA)), net)
            taps[net].append(track)
        right = max(right, snap(x1 + dx))
        y = snap(y + (y1 - y0) + PART_GAP)
    height = snap(y - PART_GAP)

    # channel lines
    for net, ys in taps.items():
        x = line_x[net]
        if net in ports:
            box = (snap(x - half), 0.0, snap(x + half), height)
            block.pins.append(Pin(net, "Metal3", box, *KINDS[net]))
        else:
            box = (snap(x - half), snap(min(ys) - end), snap(x + half), snap(max(ys) + end))
        block.add("Metal3", box, net)
    block.boundary = (0.0, 0.0, right, height)
    return block
