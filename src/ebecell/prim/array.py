"""Unit devices in rows by a pattern string, with gate and source/drain tracks, dummies and a ring."""

from __future__ import annotations

import re
from dataclasses import dataclass

from .. import fields, kit
from ..draw import HALF_CONT, HALF_VIA, snap, snap_up, um
from ..kit import Rules as R
from ..placement import Box, Device, Pin, Placement
from . import ring as rings

RING_CHOICES = ("auto", "ptap", "ntap", "none")
RAIL = {"n": "VSS", "p": "VDD"}

# Metal2 tracks: width, pitch, and the Metal1 pad around a Via1 on them
TRACK = R.mn_width
TRACK_PITCH = snap(R.mn_width + R.mn_space)
PAD_X = snap(HALF_VIA + R.m1_over_via)
PAD_Y = snap(HALF_VIA + R.via_endcap)
# gate bar above the Activ: its Metal1 clears the source/drain columns, its contacts clear the Activ
BAR_ABOVE = snap(R.m1_space + PAD_Y)
BAR_POLY = HALF_CONT + R.poly_over_cont
SD_FIRST = 0.30
ROW_SPACE = 0.25
SPINE_GAP = 0.35
# a PCell's total width is held to the kit's largest
PCELL_W_MAX = 10.0


@dataclass(frozen=True)
class Unit:
    """One PCell of fingers fingers: its name and the nets on gate, drain and source."""

    name: str
    fingers: int
    gate: str
    drain: str
    source: str


@dataclass
class Track:
    net: str
    y: float
    x0: float
    x1: float
    row: int


def pitch(l: float) -> float:
    return snap(R.cont + 2 * R.activ_cont_to_poly + l)


def activ_width(l: float, fingers: int) -> float:
    return snap(2 * R.activ_over_cont + R.cont + fingers * pitch(l))


def columns(x: float, l: float, fingers: int) -> list[float]:
    """Centres of the contact columns of a unit whose Activ starts at x; even ones are sources."""
    return [snap(x + R.activ_over_cont + HALF_CONT + k * pitch(l)) for k in range(fingers + 1)]


def fingers_at(x: float, l: float, fingers: int) -> list[float]:
    return [snap(c + pitch(l) / 2) for c in columns(x, l, fingers)[:-1]]


def draw_array(name: str, ports: list[str], device: str, w: float, l: float, rows: list[list[Unit]],
               ring: str, comment: str, order: tuple[list[str], list[str]] | None = None,
               balanced: tuple[str, ...] = (), tie_after: int = 0) -> Placement:
    """order gives the source/drain tracks from the row down and the gate tracks from the bar up, where a
    net may repeat as a shield; the stubs of the balanced nets all reach the farthest of their tracks.
    With tie_after, a ptap column crosses the ring between that many units of every row and the rest."""
    mos = kit.device(device)
    rail = RAIL[mos.polarity]
    place = Placement(name=name, ports=list(ports), boundary=(0.0, 0.0, 1.0, 1.0), comment=comment)
    half_track = TRACK / 2
    tie_x = tie_column(rows, l, ring, tie_after)

    # rows from the bottom up, each with its source/drain tracks below and gate tracks above
    tracks: list[Track] = []
    extent = []
    y = 0.0
    for index, units in enumerate(rows):
        sd_nets, gate_nets = order or track_order(units)
        sd_tracks = [(net, snap(y - SD_FIRST - k * TRACK_PITCH)) for k, net in enumerate(sd_nets)]
        bar_y = snap(y + w + BAR_ABOVE)
        gate_tracks = [(net, snap(bar_y + k * TRACK_PITCH)) for k, net in enumerate(gate_nets)]
        sd_y = first_of(sd_tracks)
        gate_y = first_of(gate_tracks)
        sd_reach = min([sd_y[net] for net in balanced if net in sd_y], default=None)
        gate_reach = max([gate_y[net] for net in balanced if net in gate_y], default=None)

        x = 0.0
        for position, unit in enumerate(units):
            if tie_after and position == tie_after:
                x = snap(tie_x + rings.WIDTH + rings.CLEARANCE["ptap"])
            width = activ_width(l, unit.fingers)
            place.devices.append(Device(
                name=unit.name, pcell=mos.pcell, model=mos.model, origin=(x, y),
                params={"w": um(w * unit.fingers), "l": um(l), "ng": str(unit.fingers)},
                nets={"d": unit.drain, "g": unit.gate, "s": unit.source, "b": rail}))

            # gate bar with a contact on every finger
            centres = fingers_at(x, l, unit.fingers)
            place.add("GatPoly", (centres[0] - l / 2, y + w + R.poly_endcap - 0.03, centres[-1] + l / 2, bar_y + BAR_POLY), unit.gate)
            for fx in centres:
                place.add("Cont", (fx - HALF_CONT, bar_y - HALF_CONT, fx + HALF_CONT, bar_y + HALF_CONT), unit.gate)
            middle = snap(x + width / 2)
            left = min(centres[0] - HALF_CONT - R.m1_endcap, middle - 0.16)
            right = max(centres[-1] + HALF_CONT + R.m1_endcap, middle + 0.16)
            place.add("Metal1", (snap(left), bar_y - PAD_Y, snap(right), bar_y + PAD_Y), unit.gate)
            track_y = gate_y[unit.gate]
            reach = gate_reach if unit.gate in balanced else track_y
            if reach > bar_y:
                place.add("Metal1", (middle - PAD_X, bar_y - PAD_Y, middle + PAD_X, reach + PAD_Y), unit.gate)
            via(place, middle, track_y, unit.gate)

            # source and drain columns down to their tracks
            for k, cx in enumerate(columns(x, l, unit.fingers)):
                net = unit.source if k % 2 == 0 else unit.drain
                track_y = sd_y[net]
                reach = sd_reach if net in balanced else track_y
                place.add("Metal1", (cx - HALF_CONT, reach - PAD_Y, cx + HALF_CONT, y), net)
                via(place, cx, track_y, net)
            x = snap(x + width + R.activ_space)

        right = snap(x - R.activ_space)
        for net, track_y in [*sd_tracks, *gate_tracks]:
            tracks.append(Track(net, track_y, 0.0, right, index))
        bottom = min(track_y for _, track_y in sd_tracks) - PAD_Y
        top = max(bar_y + BAR_POLY, max(track_y for _, track_y in gate_tracks) + PAD_Y)
        extent.append((0.0, bottom, right, top))
        if index + 1 < len(rows):
            next_sd = len((order or track_order(rows[index + 1]))[0])
            y = snap_up(top + ROW_SPACE + SD_FIRST + (next_sd - 1) * TRACK_PITCH + PAD_Y)

    # a net on more than one track gets a Metal3 spine at the right; the rail instead meets the ring
    count: dict[str, int] = {}
    for track in tracks:
        count[track.net] = count.get(track.net, 0) + 1
    spined = [net for net in count if count[net] > 1 and not (net == rail and ring != "none")]
    row_right = max(box[2] for box in extent)
    spine_x = {net: snap(row_right + SPINE_GAP + k * TRACK_PITCH) for k, net in enumerate(spined)}
    for net, x in spine_x.items():
        ys = [track.y for track in tracks if track.net == net]
        place.add("Metal3", (x - half_track, min(ys) - PAD_Y, x + half_track, max(ys) + PAD_Y), net)
        for track in tracks:
            if track.net == net:
                track.x1 = snap(x + PAD_Y)
                place.add("Via2", (x - HALF_VIA, track.y - HALF_VIA, x + HALF_VIA, track.y + HALF_VIA), net)

    for track in tracks:
        place.add("Metal2", (track.x0, track.y - half_track, track.x1, track.y + half_track), track.net)
    content = rings.union([*extent, *[(t.x0, t.y - PAD_Y, t.x1, t.y + PAD_Y) for t in tracks]])

    if tie_after:
        column = rings.draw_tie_column(place, tie_x, rings.inflate(content, rings.CLEARANCE[ring]))
        for track in tracks:
            if track.net == rail:
                via(place, column, track.y, rail)

    # rail tracks reach over the ring's strap on both sides
    if ring != "none":
        inner = rings.inflate(content, rings.CLEARANCE[ring])
        sides = (snap(inner[0] - rings.WIDTH / 2), snap(inner[2] + rings.WIDTH / 2))
        for track in tracks:
            if track.net == rail:
                for side in sides:
                    low, high = sorted((side, track.x0 if side < track.x0 else track.x1))
                    place.add("Metal2", (snap(low - PAD_Y), track.y - half_track, snap(high + PAD_Y), track.y + half_track), rail)
                    via(place, side, track.y, rail)

    # pins on the first track of every port net
    pinned = set()
    for track in tracks:
        if track.net in place.ports and track.net not in pinned and not (track.net == rail and ring != "none"):
            pinned.add(track.net)
            use = {"VSS": "GROUND", "VDD": "POWER"}.get(track.net, "SIGNAL")
            place.pins.append(Pin(track.net, "Metal2", (track.x0, track.y - half_track, track.x1, track.y + half_track), use=use))
    return rings.finish(place, content, mos.polarity, ring)


def tie_column(rows: list[list[Unit]], l: float, ring: str, tie_after: int) -> float:
    """Left edge of the tie column's Activ, clear of the widest first tie_after units of any row."""
    if not tie_after:
        return 0.0
    if ring != "ptap":
        raise ValueError(f"a substrate tie column needs a ptap ring, not ring = {ring}")
    if all(len(units) <= tie_after for units in rows):
        raise ValueError(f"tie_after = {tie_after} leaves no unit right of the tie column")
    right = 0.0
    for units in rows:
        x = 0.0
        for unit in units[:tie_after]:
            x = snap(x + activ_width(l, unit.fingers) + R.activ_space)
        right = max(right, snap(x - R.activ_space))
    return snap(right + rings.CLEARANCE["ptap"])


def track_order(units: list[Unit]) -> tuple[list[str], list[str]]:
    """Source/drain and gate nets of a row, each once, in the order the units meet them."""
    sd = list(dict.fromkeys(net for unit in units for net in (unit.source, unit.drain)))
    return sd, list(dict.fromkeys(unit.gate for unit in units))


def first_of(tracks: list[tuple[str, float]]) -> dict[str, float]:
    """The track each net's stubs land on: the first of its name, which a shield of the same net
    further out does not replace."""
    found: dict[str, float] = {}
    for net, y in tracks:
        found.setdefault(net, y)
    return found


def via(place: Placement, x: float, y: float, net: str):
    place.add("Via1", (x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA), net)
    place.add("Metal1", (x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y), net)


def resolve_ring(ring: str, polarity: str) -> str:
    ring = rings.KIND_OF[polarity] if ring == "auto" else ring
    rings.check_ring(ring, polarity)
    return ring


def check_sizes(device: str, w: float, l: float, fingers: int):
    """The finger rule, the device's own shortest gate and the PCell's widest device."""
    mos = kit.device(device)
    fields.check_fingers(device, w * fingers, fingers)
    if l < mos.l_min - fields.SLACK:
        raise ValueError(f"l = {l:g} um is below the {mos.l_min:g} um minimum of {device}")
    if w * fingers > PCELL_W_MAX + fields.SLACK:
        raise ValueError(f"w = {w:g} um in {fingers} fingers of one unit is {w * fingers:g} um, "
                         f"above the {PCELL_W_MAX:g} um that one PCell draws")


def with_dummies(row: list[Unit], rail: str, start: int) -> list[Unit]:
    return [Unit(f"DUM{start}", 1, rail, rail, rail), *row, Unit(f"DUM{start + 1}", 1, rail, rail, rail)]


PATTERN = re.compile(r"[A-Z]+(/[A-Z]+)*")


def parse_pattern(pattern: str) -> list[str]:
    if not isinstance(pattern, str) or not PATTERN.fullmatch(pattern):
        raise ValueError(f"pattern = {pattern!r} is not rows of capital letters split by '/', such as ABBA/BAAB")
    rows = pattern.split("/")
    if len({len(row) for row in rows}) > 1:
        raise ValueError(f"pattern = {pattern!r} has rows of different lengths")
    if len(rows) > 4 or len(rows[0]) > 32:
        raise ValueError(f"pattern = {pattern!r} is larger than 4 rows of 32 units")
    return rows


@dataclass
class MosPrimitive:
    """The fields and checks that every primitive of transistors shares."""

    dev: str = fields.choice("sg13_hv_nmos", tuple(kit.DEVICES), "device")
    w: float = fields.length(1.0, 0.30, 10.0, "width of one finger")
    l: float = fields.length(0.45, 0.40, 10.0, "gate length")
    nf: int = fields.integer(2, 1, 16, "fingers of one unit")
    dummies: bool = fields.flag(False, "a dummy finger at each end of every row")
    ring: str = fields.choice("auto", RING_CHOICES, "guard ring; auto is ptap around NMOS, ntap around PMOS")
    name: str = "primitive"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        rings.check_name(self.name)
        self.polarity = kit.device(self.dev).polarity
        self.rail = RAIL[self.polarity]
        self.ring = resolve_ring(self.ring, self.polarity)


@dataclass
class DeviceArray(MosPrimitive):
    """Unit devices of nf fingers placed by a pattern; each letter is one device with its own D, G and S."""

    name: str = "array"
    pattern: str = "ABBA"

    def __post_init__(self):
        super().__post_init__()
        check_sizes(self.dev, self.w, self.l, self.nf)
        self.rows = parse_pattern(self.pattern)

    def letters(self) -> list[str]:
        return sorted(set("".join(self.rows)))

    def place(self) -> Placement:
        ports = [f"{kind}{letter}" for letter in self.letters() for kind in "DGS"] + [self.rail]
        seen: dict[str, int] = {}
        rows = []
        for index, text in enumerate(self.rows):
            row = []
            for letter in text:
                seen[letter] = seen.get(letter, 0) + 1
                row.append(Unit(f"{letter}{seen[letter] - 1}", self.nf, f"G{letter}", f"D{letter}", f"S{letter}"))
            rows.append(with_dummies(row, self.rail, 2 * index) if self.dummies else row)
        return draw_array(self.name, ports, self.dev, self.w, self.l, rows, self.ring, repr(self))


@dataclass
class Pair(MosPrimitive):
    """Two matched devices A and B of nf fingers each on a common source, common-centroid or interdigitated."""

    w: float = fields.length(1.0, 0.30, 5.0, "width of one finger")
    nf: int = fields.integer(2, 1, 16, "fingers of each device")
    name: str = "pair"
    style: str = fields.choice("common_centroid", ("common_centroid", "interdigitated"), "placement of the units")

    def __post_init__(self):
        super().__post_init__()
        self.unit = 2 if self.nf % 2 == 0 and (self.style == "interdigitated" or self.nf % 4 == 0) else 1
        check_sizes(self.dev, self.w, self.l, self.unit)
        if self.style == "common_centroid" and self.nf % 2:
            raise ValueError(f"nf = {self.nf}: a common-centroid pair needs an even number of fingers")

    @property
    def pattern(self) -> str:
        units = self.nf // self.unit
        if self.style == "interdigitated":
            return "AB" * units
        return "ABBA" * (units // 2)

    def place(self) -> Placement:
        rail = self.rail
        seen = {"A": 0, "B": 0}
        row = []
        for letter in self.pattern:
            row.append(Unit(f"{letter}{seen[letter]}", self.unit, f"G{letter}", f"D{letter}", "S"))
            seen[letter] += 1
        if self.dummies:
            row = with_dummies(row, rail, 0)

        # A and B see the same neighbours and the same stub lengths, with rail shields outside them
        order = (["S", rail, "DA", "DB", rail], [rail, "GA", "GB", rail])
        return draw_array(self.name, ["DA", "GA", "DB", "GB", "S", rail], self.dev, self.w, self.l, [row],
                          self.ring, repr(self), order=order, balanced=("DA", "DB", "GA", "GB"))


@dataclass
class Mirror(MosPrimitive):
    """A current mirror: a diode-connected reference of nf fingers and ratio equal units on the output."""

    l: float = fields.length(1.0, 0.40, 10.0, "gate length")
    nf: int = fields.integer(2, 1, 8, "fingers of the reference, and of each output unit")
    name: str = "mirror"
    ratio: int = fields.integer(4, 1, 8, "output current over reference current")

    def __post_init__(self):
        super().__post_init__()
        check_sizes(self.dev, self.w, self.l, self.nf)

    @property
    def pattern(self) -> str:
        return "O" * (self.ratio // 2) + "R" + "O" * (self.ratio - self.ratio // 2)

    def place(self) -> Placement:
        rail = self.rail
        row = []
        outputs = 0
        for letter in self.pattern:
            if letter == "R":
                row.append(Unit("REF", self.nf, "IN", "IN", rail))
            else:
                row.append(Unit(f"OUT{outputs}", self.nf, "IN", "OUT", rail))
                outputs += 1
        if self.dummies:
            row = with_dummies(row, rail, 0)
        return draw_array(self.name, ["IN", "OUT", rail], self.dev, self.w, self.l, [row], self.ring, repr(self))
