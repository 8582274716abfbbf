"""Guard rings: a closed ptap ring on VSS or ntap ring on VDD around any placement."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from .. import fields, kit
from ..draw import HALF_CONT, snap, snap_up
from ..kit import Rules as R
from ..placement import Box, Pin, Placement

KINDS = ("ptap", "ntap")
RAIL = {"ptap": "VSS", "ntap": "VDD"}
KIND_OF = {"n": "ptap", "p": "ntap"}

# ring Activ and its Metal1 strap, and the pitch of the contacts along it
WIDTH = 0.30
CONT_PITCH = R.cont + R.cont_space
PSD_OVER_RING = R.psd_over_ptap
# inner clearance to the content: pSD.j1 from the ring's pSD to an NMOS gate, and Act.b plus
# pSD.d1 from the ring's N+ Activ to the PMOS pSD that we draw 0.05 um past the content
CLEARANCE = {"ptap": 0.45, "ntap": 0.30}
PSD_PAST_CONTENT = 0.05


def inflate(box: Box, margin: float) -> Box:
    x0, y0, x1, y1 = box
    return (snap(x0 - margin), snap(y0 - margin), snap(x1 + margin), snap(y1 + margin))


def union(boxes) -> Box:
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def contacts_along(start: float, stop: float) -> list[float]:
    """Centres of contacts filling [start, stop] at the contact pitch, centred in the span."""
    # 10 nm kept spare, so that snapping the first centre cannot push a contact past the span
    count = max(1, math.floor((stop - start - R.cont - 0.01) / CONT_PITCH) + 1)
    used = (count - 1) * CONT_PITCH
    first = snap((start + stop) / 2 - used / 2)
    return [snap(first + k * CONT_PITCH) for k in range(count)]


def draw_tap(placement: Placement, kind: str, box: Box):
    """Tap Activ with its Metal1 strap, and pSD over it for a ptap."""
    net = RAIL[kind]
    placement.add("Activ", box, net)
    placement.add("Metal1", box, net)
    if kind == "ptap":
        placement.add("pSD", inflate(box, PSD_OVER_RING), net)


def draw_ring(placement: Placement, kind: str, inner: Box) -> Box:
    """Draws the ring whose Activ opening is inner and returns the ring's outer Activ box."""
    net = RAIL[kind]
    x0, y0, x1, y1 = inner
    outer = inflate(inner, WIDTH)
    ox0, oy0, ox1, oy1 = outer
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for box in sides:
        draw_tap(placement, kind, box)

    # contacts along the middle of every side, corners included on the horizontal sides
    half = HALF_CONT
    middle = WIDTH / 2
    for y in (snap(oy0 + middle), snap(y1 + middle)):
        for x in contacts_along(ox0 + R.activ_over_cont, ox1 - R.activ_over_cont):
            placement.add("Cont", (x - half, y - half, x + half, y + half), net)
    for x in (snap(ox0 + middle), snap(x1 + middle)):
        for y in contacts_along(y0 + R.cont_space, y1 - R.cont_space):
            placement.add("Cont", (x - half, y - half, x + half, y + half), net)
    return outer


def draw_tie_column(placement: Placement, x: float, inner: Box) -> float:
    """A ptap column of the ring's width from x across the opening inner, joined to the ring's bottom and
    top sides, with contacts as on its vertical sides. Returns the column's centre."""
    _, y0, _, y1 = inner
    draw_tap(placement, "ptap", (x, snap(y0 - WIDTH), snap(x + WIDTH), snap(y1 + WIDTH)))
    centre = snap(x + WIDTH / 2)
    for y in contacts_along(y0 + R.cont_space, y1 - R.cont_space):
        placement.add("Cont", (centre - HALF_CONT, y - HALF_CONT, centre + HALF_CONT, y + HALF_CONT), "VSS")
    return centre


def moved(placement: Placement, dx: float, dy: float) -> Placement:
    """The placement shifted by dx, dy, with its boundary and thick-oxide box."""
    def box(b):
        return (round(b[0] + dx, 4), round(b[1] + dy, 4), round(b[2] + dx, 4), round(b[3] + dy, 4))

    return replace(
        placement,
        boundary=box(placement.boundary),
        devices=[replace(d, origin=(round(d.origin[0] + dx, 4), round(d.origin[1] + dy, 4))) for d in placement.devices],
        shapes=[replace(s, box=box(s.box)) for s in placement.shapes],
        pins=[replace(p, box=box(p.box)) for p in placement.pins],
        labels=[replace(t, at=(round(t.at[0] + dx, 4), round(t.at[1] + dy, 4))) for t in placement.labels],
        thick_oxide=box(placement.thick_oxide) if placement.thick_oxide else None,
    )


def finish(placement: Placement, content: Box, polarity: str | None, ring: str) -> Placement:
    """Adds the ring (or none), the wells, pSD and thick oxide around content, and moves the
    placement so that its boundary starts at 0, 0."""
    if ring == "none":
        outer = content
    else:
        outer = draw_ring(placement, ring, inflate(content, CLEARANCE[ring]))
        rail = RAIL[ring]
        ox0, oy0, ox1, oy1 = outer
        use = "GROUND" if rail == "VSS" else "POWER"
        placement.pins.append(Pin(rail, "Metal1", (ox0, oy0, ox1, snap(oy0 + WIDTH)), use=use))
        if rail not in placement.ports:
            placement.ports.append(rail)

    # wells, pSD and one thick-oxide box over everything
    if polarity == "p":
        placement.add("pSD", inflate(content, PSD_PAST_CONTENT), "VDD")
    well = None
    if polarity == "p" or ring == "ntap":
        past = R.nwell_over_ntap if ring == "ntap" else R.nwell_over_pactiv
        well = inflate(outer, past)
        placement.add("NWell", well, "VDD")
    if polarity is not None:
        oxide = inflate(outer, R.tgo_over_activ)
        placement.thick_oxide = union([oxide, well]) if well else oxide
    implant = inflate(outer, PSD_OVER_RING) if ring == "ptap" else outer
    edge = union([b for b in (implant, well, placement.thick_oxide) if b])
    placement.boundary = edge
    return moved(placement, -edge[0], -edge[1])


@dataclass
class GuardRing:
    """A closed ptap or ntap ring with an opening of width by height, or around another placement."""

    kind: str = fields.choice("ptap", KINDS, "ring kind, ptap on VSS or ntap in NWell on VDD")
    width: float = fields.length(4.0, 1.0, 200.0, "inside width of the ring's opening")
    height: float = fields.length(4.0, 1.0, 200.0, "inside height of the ring's opening")
    name: str = "ring"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        check_name(self.name)

    def place(self) -> Placement:
        placement = Placement(name=self.name, ports=[RAIL[self.kind]], boundary=(0.0, 0.0, 1.0, 1.0),
                              comment=repr(self))
        inner = (0.0, 0.0, self.width, self.height)
        content = inflate(inner, -CLEARANCE[self.kind])
        return finish(placement, content, None, self.kind)


def check_name(name: str):
    if not isinstance(name, str) or not name.isidentifier():
        raise ValueError(f"name = {name!r} is no valid cell name")


def check_ring(ring: str, polarity: str):
    """A ring must tie the bulk of the devices it encloses."""
    if ring != "none" and ring != KIND_OF[polarity]:
        device = "NMOS" if polarity == "n" else "PMOS"
        raise ValueError(f"ring = {ring} cannot tie the bulk of {device}; use {KIND_OF[polarity]} or none")
