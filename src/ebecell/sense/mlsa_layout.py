"""Layout of the match-line sense amplifier on two rows of the ternary cell, as a row block or in guard rings."""

from __future__ import annotations

from dataclasses import dataclass, field

from ..draw import HALF_CONT, HALF_VIA, snap, snap_up, um
from ..kit import Rules as R
from ..placement import Device, Label, Pin, Placement
from ..prim import ring as rings
from ..tcam.cell import TcamCell
from ..tcam.link import SegmentLink
from ..tcam.layout import STRIP, thick_oxide

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PCELLS = {NMOS: "nmosHV", PMOS: "pmosHV"}
RAIL = {NMOS: "VSS", PMOS: "VDD"}

# via pads on Metal1, and the Metal2 and Metal3 lines around a via
PAD_X = snap(HALF_VIA + R.m1_over_via)
PAD_Y = snap(HALF_VIA + R.via_endcap)
LINE = R.mn_width / 2
LINE_MIN = snap_up(R.mn_area / R.mn_width)
PITCH = snap(R.mn_width + R.mn_space)
HALF_M1 = R.m1_width / 2

# gate contacts past the gate end of the fingers, under a Metal1 bar of via height
GATE_ROW = snap(R.m1_space + PAD_X)
POLY_PAD = HALF_CONT + R.poly_over_cont
BAR_END = HALF_CONT + R.m1_endcap
BAR_MIN = snap_up(R.m1_area / (2 * PAD_X) / 2)
# the first Metal2 level over the devices keeps its Metal1 pads a space from the gate bars
FIRST = snap(max(PITCH, PAD_X + PAD_Y + R.m1_space))
LEVELS_P = 9
# Metal2 levels that lane B gets below its devices, for the hold latch's two nets, which cross the whole block
EXTRA_B = 2

# NMOS gates keep pSD.j1 from the tap strip's implant
LANE_FLOOR = snap(STRIP + R.psd_over_ptap + R.psd_to_ngate)
GAP = R.activ_space
# Metal2 risers of the row's rails at either edge, and the devices clear of them and of the neighbours' wells
VSS_X = 0.25
VDD_X = 0.75
EDGE = 1.10
# well taps of the upper row: their nBuLay keeps NBL.b from the taps of cells that abut the upper row, and NBL.f
# from our PMOS
TAP_X = 1.23
TAP_CLEAR = snap(R.ntap_nbulay + R.nbulay_to_pactiv)
# the PMOS implant, which the PCells draw this far past their Activ, and its clearance to the ntap ring
PSD_X, PSD_Y = 0.18, 0.40
PSD_TO_NTAP = 0.25
SPINE_MARGIN = 0.50
SPINE_STEP = 0.05
# Metal4 heights at which the word lands its Via3 on our pins
PIN_Y = {"SE": 3.05, "MATCH": 3.85, "VREF": 4.65}
PIN_HALF = 0.20
DIRECTION = {"ML": "INOUT", "REF": "INOUT", "VREF": "INPUT", "CH": "INPUT", "SE": "INPUT", "MATCH": "OUTPUT"}


@dataclass
class Lane:
    name: str
    model: str
    side: int
    edge: float
    levels: list[float] = field(default_factory=list)
    units: list["Unit"] = field(default_factory=list)

    @property
    def gate_y(self):
        return snap(self.edge + self.side * GATE_ROW)

    def shift(self, dy):
        self.edge = snap(self.edge + dy)
        self.levels = [snap(y + dy) for y in self.levels]


@dataclass
class Unit:
    """One kit PCell: its contact columns from the left with their nets, and its gate net."""

    name: str
    model: str
    finger_w: float
    fingers: int
    l: float
    columns: list[str]
    gate: str
    dummy: bool = False
    # level that the gate stub runs to past its own, so that both sides of a matched group carry equal stubs
    stub_to: int = 0
    x0: float = 0.0
    lane: Lane | None = None

    @property
    def pitch(self):
        return snap(R.cont + 2 * R.activ_cont_to_poly + self.l)

    @property
    def width(self):
        return snap(2 * R.activ_over_cont + R.cont + self.fingers * self.pitch)

    @property
    def x1(self):
        return snap(self.x0 + self.width)

    def column(self, k):
        return snap(self.x0 + R.activ_over_cont + HALF_CONT + k * self.pitch)

    def finger(self, k):
        return snap(self.column(k) + self.pitch / 2)

    @property
    def stub_x(self):
        return self.finger((self.fingers - 1) // 2)

    @property
    def y0(self):
        return self.lane.edge if self.lane.side < 0 else snap(self.lane.edge - self.finger_w)

    @property
    def y1(self):
        return snap(self.lane.edge + self.finger_w) if self.lane.side < 0 else self.lane.edge

    def device(self) -> Device:
        return Device(self.name, PCELLS[self.model],
                      {"w": um(self.finger_w * self.fingers), "l": um(self.l), "ng": str(self.fingers)},
                      (self.x0, self.y0),
                      {"d": self.columns[1], "g": self.gate, "s": self.columns[0], "b": RAIL[self.model]}, self.model)


@dataclass
class Spot:
    """Where a net meets a lane: a contact column, or a gate reached by a stub or on its bar."""

    unit: Unit
    x: float
    gate: bool


@dataclass
class Segment:
    net: str
    lane: Lane
    spots: list[Spot]
    xs: list[float]
    level: int | None = None
    spines: list = field(default_factory=list)

    @property
    def gate_only(self):
        return bool(self.spots) and all(spot.gate for spot in self.spots)

    @property
    def y(self):
        return self.lane.levels[self.level]

    def extent(self):
        x0, x1 = snap(min(self.xs) - PAD_Y), snap(max(self.xs) + PAD_Y)
        if x1 - x0 < LINE_MIN:
            grow = snap_up((LINE_MIN - (x1 - x0)) / 2)
            x0, x1 = snap(x0 - grow), snap(x1 + grow)
        return x0, x1


def columns_of(source, drain, fingers):
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def matched(a, b, rail):
    """Units of a matched pair in ABBA order with a dummy finger at each end."""
    unit = 2 if a.fingers % 4 == 0 else 1
    count = {"A": 0, "B": 0}
    found = [Unit(f"{a.name}_D0", a.model, a.finger_w, 1, a.l, [rail, rail], rail, dummy=True)]
    for letter in "ABBA" * (a.fingers // unit // 2):
        t = a if letter == "A" else b
        count[letter] += 1
        found.append(Unit(f"{t.name}_{count[letter]}", t.model, t.finger_w, unit, t.l,
                          columns_of(t.source, t.drain, unit), t.gate))
    found.append(Unit(f"{a.name}_D1", a.model, a.finger_w, 1, a.l, [rail, rail], rail, dummy=True))
    return found


def single(t) -> Unit:
    return Unit(t.name, t.model, t.finger_w, t.fingers, t.l, columns_of(t.source, t.drain, t.fingers), t.gate)


def halves(t) -> list[Unit]:
    """The tail in two halves either side of the pair, so that T is fed from both ends."""
    if t.fingers % 2:
        return [single(t)]
    return [Unit(f"{t.name}_{k + 1}", t.model, t.finger_w, t.fingers // 2, t.l,
                 columns_of(t.source, t.drain, t.fingers // 2), t.gate) for k in range(2)]


def groups_of(sa):
    """Left side, matched core and right side of each lane, from the device list."""
    t = {device.name: device for device in sa.transistors()}
    internal = sa.reference == "internal"
    tail = halves(t["MTAIL"])
    lane_a = (tail[:1], matched(t["MINA"], t["MINB"], "VSS"), tail[1:] + ([single(t["MCREF"])] if internal else []))
    lane_b = ([single(t[n]) for n in ("MON", "MHN4", "MHN3", "MBNN")], matched(t["MLNA"], t["MLNB"], "VSS"),
              [single(t[n]) for n in ("MBPN", "MHN1", "MHN2")])
    lane_p = ([single(t[n]) for n in ("MOP", "MHP4", "MHP3", "MBNP", "MRX1", "MRON")], matched(t["MLPA"], t["MLPB"], "VDD"),
              [single(t[n]) for n in ("MROP", "MRX2", "MBPP", "MHP1", "MHP2")] + ([single(t["MSW"])] if internal else []))
    return [lane_a, lane_b, lane_p]


def span(units):
    return snap(sum(u.width for u in units) + GAP * max(0, len(units) - 1))


def arrange(groups, xc):
    left, core, right = groups
    x = snap(xc - span(core) / 2)
    for unit in core + right:
        unit.x0 = x
        x = snap(x + unit.width + GAP)
    x = snap(core[0].x0 - GAP)
    for unit in reversed(left):
        unit.x0 = snap(x - unit.width)
        x = snap(unit.x0 - GAP)


def levels(lane: Lane, limit: float, most: int = 99) -> list[float]:
    """The gate row, then a level every pitch over the devices while the Metal1 pads stay inside limit."""
    found = [lane.gate_y]
    y = snap(lane.gate_y - lane.side * FIRST)
    while len(found) <= most and ((lane.side > 0 and y - PAD_Y >= limit) or (lane.side < 0 and y + PAD_Y <= limit)):
        found.append(y)
        y = snap(y - lane.side * PITCH)
    return found


class Layout:
    def __init__(self, sa, ring: bool):
        self.sa = sa
        self.ring = ring
        self.internal = sa.reference == "internal"
        self.place = Placement(name=sa.name, ports=list(sa.ports), boundary=(0.0, 0.0, 1.0, 1.0), comment=repr(sa))

        # the row's geometry from the cell itself
        cell = TcamCell().place()
        pins: dict[str, list] = {}
        for pin in cell.pins:
            pins.setdefault(pin.name, []).append(pin.box)
        self.row = cell.boundary[3]
        self.height = snap(2 * self.row)
        self.vdd = pins["VDD"][0]
        self.ml = pins["ML"][0]
        # CH crosses on the link's own Metal4 line
        ch = next(pin.box for pin in SegmentLink().place().pins if pin.name == "CH")
        self.ch = snap((ch[1] + ch[3]) / 2)
        wells = [shape.box for shape in cell.shapes if shape.layer == "NWell"]
        self.band = (min(box[1] for box in wells), max(box[3] for box in wells))

    def add(self, layer, x0, y0, x1, y1, net):
        self.place.add(layer, (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))), net)

    def via(self, level, x, y, net):
        self.add(f"Via{level}", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA, net)

    def build(self) -> Placement:
        groups = groups_of(self.sa)

        # lanes from the bottom: the pair's gates and the latch's face up, the PMOS gates face down
        widest = [max(u.finger_w for part in g for u in part) for g in groups]
        lane_a = Lane("A", NMOS, +1, snap(LANE_FLOOR + widest[0]))
        lane_b = Lane("B", NMOS, +1, snap(lane_a.gate_y + PAD_X + R.m1_space + widest[1] + EXTRA_B * PITCH))
        lane_p = Lane("P", PMOS, -1, snap(lane_b.edge + R.nwell_to_nactiv + R.nwell_over_pactiv))
        self.lanes = [lane_a, lane_b, lane_p]
        for lane, (left, core, right) in zip(self.lanes, groups):
            lane.units = left + core + right
            for unit in lane.units:
                unit.lane = lane
        if not self.ring:
            top = snap(lane_p.edge + widest[2] + R.nwell_over_pactiv + R.nwell_to_ptap + STRIP)
            if top > self.height + 1e-6:
                raise ValueError(f"{self.sa.name}: the devices need {top:g} um, more than the two rows' {self.height:g} um; "
                                 f"the row form takes fingers of at most 2 um")
        lane_a.levels = levels(lane_a, snap(R.m1_width + R.m1_space))
        lane_b.levels = levels(lane_b, snap(lane_a.gate_y + PAD_X + R.m1_space))
        lane_p.levels = levels(lane_p, snap(self.height - R.m1_width - R.m1_space), LEVELS_P)

        # the matched groups on one centre line, the rest either side of them
        margin = {"A": EDGE, "B": EDGE, "P": snap(TAP_X + R.tap_min + TAP_CLEAR)}
        left = max(margin[lane.name] + span(g[0]) + GAP + span(g[1]) / 2 for lane, g in zip(self.lanes, groups))
        right = max(span(g[1]) / 2 + GAP + span(g[2]) + margin[lane.name] for lane, g in zip(self.lanes, groups))
        if self.internal:
            self.xc = snap_up(left)
            self.width = snap_up(self.xc + right)
        else:
            self.xc = snap_up(max(left, right))
            self.width = snap(2 * self.xc)
        for g in groups:
            arrange(g, self.xc)

        # the ringed form lifts the PMOS lane by the two rings and the well spacing between them
        p_units = lane_p.units
        if self.ring:
            n_top = snap(lane_b.gate_y + POLY_PAD)
            self.ptap_top = snap(n_top + rings.CLEARANCE["ptap"])
            well = snap(self.ptap_top + rings.WIDTH + R.nwell_to_ptap)
            inner = snap(well + R.nwell_over_ntap + rings.WIDTH)
            lane_p.shift(max(0.0, snap_up(inner + PSD_TO_NTAP + GATE_ROW + POLY_PAD - lane_p.edge)))
            self.ntap_x = (snap(min(u.x0 for u in p_units) - PSD_X - PSD_TO_NTAP),
                           snap(max(u.x1 for u in p_units) + PSD_X + PSD_TO_NTAP))
            self.vdd_reach = (snap(self.ntap_x[0] - rings.WIDTH / 2), snap(self.ntap_x[1] + rings.WIDTH / 2))
        else:
            self.vdd_reach = (VDD_X, snap(self.width - VDD_X))

        self.router = Router(self)
        self.router.run()
        self.draw_devices()
        self.router.draw()
        if self.ring:
            self.finish_ringed()
        else:
            self.finish_row()
        return self.place

    def draw_devices(self):
        """PCells, the gate contacts and bars past the fingers, and the dummies' ties."""
        for lane in self.lanes:
            for unit in lane.units:
                self.place.devices.append(unit.device())
                edge = unit.y1 if lane.side > 0 else unit.y0
                gy = lane.gate_y
                fingers = [unit.finger(k) for k in range(unit.fingers)]
                half = unit.l / 2
                for fx in fingers:
                    self.add("GatPoly", fx - half, edge, fx + half, gy + lane.side * POLY_PAD, unit.gate)
                    self.add("Cont", fx - HALF_CONT, gy - HALF_CONT, fx + HALF_CONT, gy + HALF_CONT, unit.gate)
                if unit.fingers > 1:
                    self.add("GatPoly", fingers[0] - half, gy - POLY_PAD, fingers[-1] + half, gy + POLY_PAD, unit.gate)
                left = min(fingers[0] - BAR_END, unit.stub_x - BAR_MIN)
                right = max(fingers[-1] + BAR_END, unit.stub_x + BAR_MIN)
                if unit.dummy:
                    left, right = unit.column(0) - HALF_M1, unit.column(unit.fingers) + HALF_M1
                    for k in range(unit.fingers + 1):
                        self.add("Metal1", unit.column(k) - HALF_M1, edge, unit.column(k) + HALF_M1, gy, unit.gate)
                self.add("Metal1", left, gy - PAD_X, right, gy + PAD_X, unit.gate)

                # the pair's and the tail's VSS columns run straight down to the rail
                if lane.name == "A":
                    for k, net in enumerate(unit.columns):
                        if net == "VSS":
                            self.add("Metal1", unit.column(k) - HALF_M1, 0.0, unit.column(k) + HALF_M1, unit.y0, net)

    def finish_row(self):
        width, height = self.width, self.height
        lane_p = self.lanes[2]

        # tap strips and rails at the bottom and top edges, as in the cell
        strip = snap(width - R.activ_space)
        for index, y in enumerate((0.0, height)):
            self.place.devices.append(Device(f"TAP{index}", "ptap1", {"w": um(strip), "l": um(2 * STRIP)},
                                             (snap(R.activ_space / 2), snap(y - STRIP)), {"tie": "VSS"}))
            self.add("pSD", 0.0, y - STRIP - R.psd_over_ptap, width, y + STRIP + R.psd_over_ptap, "VSS")
            self.place.pins.append(Pin("VSS", "Metal1", (0.0, snap(y - R.m1_width), width, snap(y + R.m1_width)), use="GROUND"))

        # The row's VDD strips and its middle VSS rail end in stubs at both edges. Metal2 risers join them: VSS
        # from the middle rail to the top one, VDD from the lower strip up to the upper one and the PMOS lane.
        vdd_low = snap((self.vdd[1] + self.vdd[3]) / 2)
        vdd_high = snap(height - vdd_low)
        tap_y = snap(vdd_high - R.tap_min / 2)
        top = max(vdd_high, lane_p.levels[1])
        for sign, edge in ((1, 0.0), (-1, width)):
            vss_x, vdd_x, tap_x = (snap(edge + sign * v) for v in (VSS_X, VDD_X, TAP_X))
            self.add("Metal2", vss_x - LINE, self.row - PAD_Y, vss_x + LINE, height + PAD_Y, "VSS")
            self.add("Metal2", vdd_x - LINE, vdd_low - PAD_Y, vdd_x + LINE, top + PAD_Y, "VDD")
            for y in (self.row, height):
                self.via(1, vss_x, y, "VSS")
            for y in (vdd_low, vdd_high):
                self.add("Metal1", vdd_x - PAD_Y, y - PAD_X, vdd_x + PAD_Y, y + PAD_X, "VDD")
                self.via(1, vdd_x, y, "VDD")
            stubs = [("VSS", self.row - R.m1_width, self.row + R.m1_width, vss_x + sign * PAD_Y),
                     ("VDD", self.vdd[1], self.vdd[3], vdd_x + sign * PAD_Y),
                     ("VDD", snap(height - self.vdd[3]), snap(height - self.vdd[1]), snap(tap_x + sign * R.tap_min / 2))]
            for net, y0, y1, reach in stubs:
                box = (snap(min(edge, reach)), y0, snap(max(edge, reach)), y1)
                self.place.pins.append(Pin(net, "Metal1", box, use="GROUND" if net == "VSS" else "POWER"))
            tap_x0 = tap_x if sign > 0 else snap(tap_x - R.tap_min)
            self.place.devices.append(Device(f"WELL{0 if sign > 0 else 1}", "ntap1", {"w": um(R.tap_min), "l": um(R.tap_min)},
                                             (tap_x0, tap_y), {"tie": "VDD"}))

        # The PMOS keep the wells that their PCells draw, which stay too narrow for the deck to grow a buried layer
        # under them. At both edges a stub of the upper row's band holds the well tap.
        # The band runs the whole width, so that both well taps serve every PMOS: LU.a allows 20 um to a tie of
        # the same well, and a block wider than about 40 um needs more taps.
        reach = snap(TAP_X + R.tap_min + R.nwell_over_ntap)
        if width - 2 * reach > 2 * R.latchup_reach:
            raise ValueError(f"{self.sa.name}: {width:g} um is too wide for the two well taps of the row form")
        self.add("NWell", 0.0, snap(height - self.band[1]), width, snap(height - self.band[0]), "VDD")
        self.place.boundary = (0.0, 0.0, width, height)
        self.place.thick_oxide = thick_oxide(self.place.boundary)
        self.entries(0.0, width)

    def finish_ringed(self):
        lane_a, lane_b, lane_p = self.lanes
        place = self.place
        n_units = lane_a.units + lane_b.units
        ptap = (snap(min(u.x0 for u in n_units) - rings.CLEARANCE["ptap"]), STRIP,
                snap(max(u.x1 for u in n_units) + rings.CLEARANCE["ptap"]), self.ptap_top)
        used = [s.y for s in self.router.segments if s.lane is lane_p]
        p_top = max(max(u.y1 for u in lane_p.units) + PSD_Y, max(used) + PAD_Y)
        p_bottom = min(lane_p.edge - PSD_Y, lane_p.gate_y - POLY_PAD)
        ntap = (self.ntap_x[0], snap(p_bottom - PSD_TO_NTAP), self.ntap_x[1], snap(p_top + PSD_TO_NTAP))
        n_outer = rings.draw_ring(place, "ptap", ptap)
        p_outer = rings.draw_ring(place, "ntap", ntap)
        well = rings.inflate(p_outer, R.nwell_over_ntap)
        self.add("NWell", *well, "VDD")
        for x in self.vdd_reach:
            self.add("Metal1", x - PAD_X, lane_p.levels[1] - PAD_Y, x + PAD_X, lane_p.levels[1] + PAD_Y, "VDD")
            self.via(1, x, lane_p.levels[1], "VDD")
        place.pins.append(Pin("VSS", "Metal1", (n_outer[0], n_outer[1], n_outer[2], snap(n_outer[1] + rings.WIDTH)), use="GROUND"))
        place.pins.append(Pin("VDD", "Metal1", (p_outer[0], snap(p_outer[3] - rings.WIDTH), p_outer[2], p_outer[3]), use="POWER"))

        implant = rings.inflate(n_outer, rings.PSD_OVER_RING)
        oxide = rings.union([rings.inflate(n_outer, R.tgo_over_activ), rings.inflate(p_outer, R.tgo_over_activ), well])
        edge = rings.union([implant, well, oxide])
        self.entries(edge[0], edge[2])
        place.thick_oxide = oxide
        place.boundary = edge
        moved = rings.moved(place, -edge[0], -edge[1])
        self.place = moved

    def entries(self, left, right):
        """ML from the left edge and REF from the right on the row's ML track, to their risers beside the pair."""
        router = self.router
        y0, y1 = self.ml[1], self.ml[3]
        self.place.pins.append(Pin("ML", "Metal3", (left, y0, snap(router.x_ml + LINE), y1), "INOUT"))
        if self.internal:
            self.add("Metal3", router.x_ref - LINE, y0, router.spine_x("REF") + LINE, y1, "REF")
        else:
            self.place.pins.append(Pin("REF", "Metal3", (snap(router.x_ref - LINE), y0, right, y1), "INOUT"))


# nets whose two sides must see the same neighbours: other spines keep two pitches from theirs
CRITICAL = ("ML", "REF", "X1", "X2", "OUTN", "OUTP")
# levels of the matched groups, each side's nets mirrored about the other's, static nets outermost
FIXED = {("ML", "A"): 1, ("X1", "A"): 2, ("T", "A"): 3, ("X2", "A"): 4, ("REF", "A"): 5,
         ("Q", "B"): 1, ("X1", "B"): 2, ("OUTN", "B"): 3, ("OUTP", "B"): 4, ("X2", "B"): 5, ("QB", "B"): 6, ("VSS", "B"): 7,
         ("VDD", "P"): 1, ("OUTN", "P"): 2, ("OUTP", "P"): 3, ("QB", "P"): 4}
STUB_TO = {"A": 5, "B": 4, "P": 3}
BALANCED = {"A": [("X1", "X2"), ("ML", "REF")], "B": [("X1", "X2"), ("OUTN", "OUTP")], "P": [("OUTN", "OUTP")]}
MIRRORED = (("X1", "X2"), ("OUTN", "OUTP"), ("SN", "SP"))


@dataclass
class Spine:
    net: str
    x: float
    lanes: set
    low: float
    high: float


class Router:
    """Metal2 segments along the lanes, one level each, and Metal3 spines for the nets that leave their lane."""

    def __init__(self, layout: Layout):
        self.layout = layout
        self.lanes = layout.lanes
        self.by_name = {lane.name: lane for lane in self.lanes}
        self.internal = layout.internal
        self.segments: list[Segment] = []
        self.spines: list[Spine] = []
        self.pins: dict[str, float] = {}

    def run(self):
        layout = self.layout
        lane_a = self.lanes[0]

        spots: dict[tuple[str, str], list[Spot]] = {}
        for lane in self.lanes:
            for unit in lane.units:
                for k, net in enumerate(unit.columns):
                    if not (lane.name == "A" and net == "VSS"):
                        spots.setdefault((net, lane.name), []).append(Spot(unit, unit.column(k), False))
                if not unit.dummy:
                    spots.setdefault((unit.gate, lane.name), []).append(Spot(unit, unit.stub_x, True))
        core = {lane.name: [u for u in lane.units if u.name.startswith(("MINA", "MINB", "MLNA", "MLNB", "MLPA", "MLPB"))]
                for lane in self.lanes}
        for name, units in core.items():
            for unit in units:
                unit.stub_to = STUB_TO[name]
        pair = [u for u in core["A"] if not u.dummy]

        # the inputs' Metal3 risers in the gaps beside the pair's dummies
        self.x_ml = snap(core["A"][0].x0 - GAP / 2 - LINE)
        self.x_ref = snap(core["A"][-1].x1 + GAP / 2 + LINE)
        for net, x in (("ML", self.x_ml), ("REF", self.x_ref)):
            self.spines.append(Spine(net, x, set(), 0.0, snap(lane_a.levels[1] + PAD_Y)))

        # lane A's VSS is its rail, and lane B's reaches it on the left tail's outer column; the tail's halves
        # take SE each on a spine of its own, so that SE runs nowhere along the pair
        tails = [u for u in lane_a.units if u.name.startswith("MTAIL")]
        spots[("VSS", "A")] = [Spot(tails[0], tails[0].column(0), False)]
        self.pins = {"SE": PIN_Y["SE"], "MATCH": PIN_Y["MATCH"]}
        if self.internal:
            self.pins.update(CH=layout.ch, VREF=PIN_Y["VREF"])
        lanes_of: dict[str, set] = {}
        for net, name in spots:
            lanes_of.setdefault(net, set()).add(name)
        wanted = sorted(net for net, names in lanes_of.items() if (len(names) > 1 or net in self.pins)
                        and net not in ("ML", "REF", "VDD"))
        groups: dict[tuple[str, str], list[list[Spot]]] = {key: [found] for key, found in spots.items()}
        groups[("SE", "A")] = [[s for s in spots[("SE", "A")] if s.unit is tail] for tail in tails]
        groups[("ML", "A")] = []
        groups[("REF", "A")] = [[s for s in spots[("REF", "A")] if s.unit not in pair]]
        if self.internal:
            wanted.append("REF")

        def centre(net, found=None):
            if found is None:
                names = sorted(lanes_of[net], key=lambda name: len(self.by_name[name].levels))
                found = spots[(net, names[0])]
            return sum(s.x for s in found) / len(found)

        self.place_spines(["VSS"], [tails[0].column(0)], lanes_of)
        for a, b in MIRRORED:
            if a in wanted and b in wanted:
                offset = (centre(b) - centre(a)) / 2
                self.place_spines([a, b], [snap(layout.xc - offset), snap(layout.xc + offset)], lanes_of)
        for found in groups[("SE", "A")]:
            self.place_spines(["SE"], [centre("SE", found)], lanes_of)
        # CH runs on the far side of VREF from REF, which it would kick on every edge
        order = ["REF", "VREF", "CH"] if self.internal else []
        for net in order + [net for net in wanted if net not in order]:
            if not any(spine.net == net and spine.lanes for spine in self.spines):
                ahead = [spine.x for spine in self.spines if spine.net in order]
                preferred = max(ahead) + PITCH if net in order and ahead else centre(net)
                self.place_spines([net], [preferred], lanes_of)

        # segments, one a group of spots in a lane, each reaching the spines of its net that pass it
        for (net, name), found_groups in groups.items():
            lane = self.by_name[name]
            for found in found_groups:
                if not found:
                    continue
                mine = [spine for spine in self.spines if spine.net == net and name in spine.lanes]
                if net == "SE" and name == "A":
                    mine = [min(mine, key=lambda spine: abs(spine.x - centre(net, found)))]
                xs = [s.x for s in found] + [spine.x for spine in mine]
                if net == "VDD":
                    xs += list(layout.vdd_reach)
                segment = Segment(net, lane, found, xs)
                segment.spines = mine
                self.segments.append(segment)
        for net in ("ML", "REF"):
            found = [s for s in spots[(net, "A")] if s.unit in pair]
            segment = Segment(net, lane_a, found, [s.x for s in found] + [self.x_ml, self.x_ref])
            segment.spines = []
            segment.level = FIXED[(net, "A")]
            self.segments.append(segment)
        for name, pairs in BALANCED.items():
            for a, b in pairs:
                both = [s for s in self.segments if s.lane.name == name and s.net in (a, b) and
                        (s.net, name) in FIXED and not (s.net == "REF" and s.spines)]
                if len(both) == 2:
                    ends = [min(x for s in both for x in s.xs), max(x for s in both for x in s.xs)]
                    for s in both:
                        s.xs += ends
        self.assign()

    def place_spines(self, nets, preferred, lanes_of):
        """Spines at the nearest free places to the preferred ones; a mirrored pair moves apart together."""
        layout = self.layout
        lo, hi = EDGE + SPINE_MARGIN, layout.width - EDGE - SPINE_MARGIN
        reach = [self.reach(lanes_of[net] | ({"A"} if net == "REF" else set()), net) for net in nets]
        for step in range(4000):
            for sign in (1, -1):
                if len(nets) > 1:
                    xs = [snap(preferred[0] - sign * step * SPINE_STEP), snap(preferred[1] + sign * step * SPINE_STEP)]
                else:
                    xs = [snap(preferred[0] + sign * step * SPINE_STEP)]
                if all(lo <= x <= hi and self.free(net, x, *extent) for net, x, extent in zip(nets, xs, reach)) and \
                        (len(xs) < 2 or xs[1] - xs[0] >= PITCH):
                    for net, x, extent in zip(nets, xs, reach):
                        self.spines.append(Spine(net, x, set(lanes_of[net]), *extent))
                    return
        raise ValueError(f"{layout.sa.name}: no room for a Metal3 line of {', '.join(nets)}")

    def free(self, net, x, low, high):
        for spine in self.spines:
            apart_x = PITCH if (net in CRITICAL) == (spine.net in CRITICAL) else 2 * PITCH
            if abs(x - spine.x) < apart_x and high + R.mn_space > spine.low and spine.high + R.mn_space > low:
                return False
        return True

    def reach(self, lane_names, net):
        ys = []
        for lane in self.lanes:
            if lane.name in lane_names:
                ys += [min(lane.levels), max(lane.levels)]
        if net in self.pins:
            ys.append(self.pins[net])
        if net == "REF":
            ys.append(self.layout.ml[1])
        return snap(min(ys) - PAD_Y - PIN_HALF), snap(max(ys) + PAD_Y + PIN_HALF)

    def assign(self):
        """Levels lane by lane: the fixed ones first, then the longest segments on the lowest free level."""
        for lane in self.lanes:
            mine = [s for s in self.segments if s.lane is lane]
            for s in mine:
                if s.level is None and not (s.net == "REF" and s.spines):
                    s.level = FIXED.get((s.net, lane.name))
            placed = [s for s in mine if s.level is not None]
            for s in sorted((s for s in mine if s.level is None), key=lambda s: -(max(s.xs) - min(s.xs))):
                choices = ([0] if s.gate_only else []) + list(range(1, len(lane.levels)))
                for level in choices:
                    if all(o.level != level or apart(s, o) for o in placed):
                        s.level = level
                        placed.append(s)
                        break
                else:
                    raise ValueError(f"{self.layout.sa.name}: no free level for {s.net} in lane {lane.name}")
            for a in placed:
                for b in placed:
                    if a is not b and a.level == b.level and not apart(a, b):
                        raise ValueError(f"{self.layout.sa.name}: {a.net} and {b.net} meet on level {a.level} of lane {lane.name}")

    def draw(self):
        layout = self.layout
        lane_a = self.lanes[0]
        for s in self.segments:
            x0, x1 = s.extent()
            layout.add("Metal2", x0, s.y - LINE, x1, s.y + LINE, s.net)
            for spot in s.spots:
                self.land(spot, s)
            for spine in s.spines:
                layout.via(2, spine.x, s.y, s.net)

        # spines, with pins where the word's Metal4 lands
        for spine in self.spines:
            if not spine.lanes:
                continue
            ys = [s.y for s in self.segments if spine in s.spines]
            pin = self.pins.get(spine.net) if spine.x == self.spine_x(spine.net) else None
            if pin is not None:
                ys += [pin - PIN_HALF + PAD_Y, pin + PIN_HALF - PAD_Y]
            low, high = snap(min(ys) - PAD_Y), snap(max(ys) + PAD_Y)
            if spine.net == "REF":
                low = layout.ml[1]
            if high - low < LINE_MIN:
                high = snap(low + LINE_MIN)
            layout.add("Metal3", spine.x - LINE, low, spine.x + LINE, high, spine.net)
            if pin is not None:
                layout.place.pins.append(Pin(spine.net, "Metal3", (snap(spine.x - LINE), snap(pin - PIN_HALF),
                                                                   snap(spine.x + LINE), snap(pin + PIN_HALF)), DIRECTION[spine.net]))

        # the inputs' risers, both as tall as the upper of their two lines
        ga, gb = lane_a.levels[FIXED[("ML", "A")]], lane_a.levels[FIXED[("REF", "A")]]
        for net, x, y in (("ML", self.x_ml, ga), ("REF", self.x_ref, gb)):
            layout.add("Metal3", x - LINE, layout.ml[1], x + LINE, max(ga, gb) + PAD_Y, net)
            layout.via(2, x, y, net)

        # probe labels on the inner nets
        labels = ["OUTN", "OUTP", "QB"] + (["REF"] if self.internal else [])
        for text in labels:
            s = next(s for s in self.segments if s.net == text and (s.net, s.lane.name) in FIXED)
            layout.place.labels.append(Label(text, "Metal2", (snap(sum(s.extent()) / 2), s.y)))

    def spine_x(self, net):
        return next(spine.x for spine in self.spines if spine.net == net and spine.lanes)

    def land(self, spot: Spot, s: Segment):
        """A Via1 from a column or a gate onto the segment's level."""
        layout, unit, lane = self.layout, spot.unit, s.lane
        y, x = s.y, spot.x
        if spot.gate and s.level == 0:
            layout.via(1, x, y, s.net)
            return
        layout.add("Metal1", x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y, s.net)
        layout.via(1, x, y, s.net)
        if spot.gate:
            deepest = lane.levels[max(s.level, min(unit.stub_to, len(lane.levels) - 1))]
            end = min(y, deepest) - PAD_Y if lane.side > 0 else max(y, deepest) + PAD_Y
            layout.add("Metal1", x - HALF_M1, lane.gate_y, x + HALF_M1, end, s.net)
        elif y - PAD_Y < unit.y0:
            layout.add("Metal1", x - HALF_M1, y - PAD_Y, x + HALF_M1, unit.y0, s.net)
        elif y + PAD_Y > unit.y1:
            layout.add("Metal1", x - HALF_M1, unit.y1, x + HALF_M1, y + PAD_Y, s.net)


def apart(a: Segment, b: Segment) -> bool:
    (a0, a1), (b0, b1) = a.extent(), b.extent()
    return a1 + R.mn_space <= b0 or b1 + R.mn_space <= a0


def placement(sa, ring: bool = True) -> Placement:
    return Layout(sa, ring).build()
