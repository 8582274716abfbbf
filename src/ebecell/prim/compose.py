"""Blocks built from primitives: parts stacked in one column and wired over them on Metal3."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

from ..draw import HALF_VIA, snap, snap_up
from ..kit import Rules as R
from ..placement import Instance, Label, Pin, Placement
from .ring import WIDTH, union

# Every net is one vertical Metal3 line over the parts, with a Via2 onto each of its Metal2 tracks
# and a Via2, Metal2 pad and Via1 onto each ring of its name that it crosses. Lines of nets whose
# spans do not meet may share an x.
LINE = R.mn_width
LINE_PITCH = 0.50
PART_GAP = 1.00
END = snap(HALF_VIA + R.via_endcap)
# a short Metal3 line, and the Metal2 pad in a ring tie, still meet the area rule
LINE_MIN = snap(R.mn_area / LINE + 0.01)
PAD = snap_up((R.mn_area ** 0.5) / 2 + 0.005)
# lines keep this far in from the ends of the tracks they land on
INSET = 0.20
SPAN_GAP = 0.50


@dataclass(frozen=True)
class Part:
    """One placement in the column and the outer net on each of its ports."""

    name: str
    placement: Placement
    nets: dict[str, str]


@dataclass
class Landing:
    x0: float
    x1: float
    y: float
    ring: bool


def compose(name: str, ports: list[str], parts: list[Part], comment: str = "",
            labels: tuple[str, ...] = (), open_top: bool = False) -> Placement:
    """parts run from the bottom up, their tracks aligned on the left; labels names inner nets that
    benches probe, which get a text on their line. With open_top every port's line runs up to the
    block's top edge, where the level above picks it up."""
    block = Placement(name=name, ports=list(ports), boundary=(0.0, 0.0, 1.0, 1.0), comment=comment)
    if len({part.name for part in parts}) != len(parts):
        raise ValueError(f"{name}: two parts share a name")

    # parts in place, and where each outer net can land on them
    landings: dict[str, list[Landing]] = {}
    y = 0.0
    for part in parts:
        child = part.placement
        bx0, by0, bx1, by1 = child.boundary
        origin = (snap(-track_left(child)), snap(y - by0))
        block.instances.append(Instance(part.name, child, origin, dict(part.nets)))
        for port, net in part.nets.items():
            for landing in landings_of(child, port):
                landings.setdefault(net, []).append(Landing(
                    snap(landing.x0 + origin[0]), snap(landing.x1 + origin[0]), snap(landing.y + origin[1]), landing.ring))
        top = snap(origin[1] + by1)
        y = snap(top + PART_GAP)
    for port in ports:
        if port not in landings:
            raise ValueError(f"{name}: port {port} reaches no part")

    # one x for each net, the most constrained first, shared where spans do not meet
    taken: dict[float, list[tuple[float, float]]] = {}
    line_x: dict[str, float] = {}
    for net in sorted(landings, key=lambda n: (min(l.x1 for l in landings[n]) - max(l.x0 for l in landings[n]), n)):
        low = max(l.x0 for l in landings[net]) + INSET
        high = min(l.x1 for l in landings[net]) - INSET
        span = (min(l.y for l in landings[net]) - END - SPAN_GAP, max(l.y for l in landings[net]) + END + SPAN_GAP)
        if open_top and net in ports:
            span = (span[0], top + SPAN_GAP)
        # every line sits on one grid of LINE_PITCH, so lines of different nets are never closer than that
        x = snap(math.ceil(low / LINE_PITCH - 1e-9) * LINE_PITCH)
        while x <= high:
            if all(span[1] < a or b < span[0] for a, b in taken.get(x, [])):
                break
            x = snap(x + LINE_PITCH)
        else:
            raise ValueError(f"{name}: no room for a line of {net} between x = {low:g} and {high:g} um")
        taken.setdefault(x, []).append(span)
        line_x[net] = x

    # a line must not cross a part's own Metal3 of another net, such as the spine of a two-row array
    for instance in block.instances:
        own = [(moved_box(s.box, instance.origin), instance.nets.get(s.net, s.net))
               for s in instance.placement.shapes if s.layer == "Metal3"]
        for net, x in line_x.items():
            ys = [point.y for point in landings[net]]
            line = (x - LINE / 2 - R.mn_space, min(ys) - END, x + LINE / 2 + R.mn_space, max(ys) + END)
            if open_top and net in ports:
                line = (line[0], line[1], line[2], top)
            for box, other in own:
                if other != net and box[0] < line[2] and line[0] < box[2] and box[1] < line[3] and line[1] < box[3]:
                    raise ValueError(f"{name}: the line of {net} crosses Metal3 of {other} in {instance.name}")

    # lines, vias and ring ties
    for net, points in landings.items():
        x = line_x[net]
        ys = [point.y for point in points]
        low, high = min(ys), max(ys)
        if high - low + 2 * END < LINE_MIN:
            high = snap(low + LINE_MIN - 2 * END)
        box = (snap(x - LINE / 2), snap(low - END), snap(x + LINE / 2), snap(high + END))
        if open_top and net in ports:
            box = (box[0], box[1], box[2], max(box[3], top))
        if net in ports:
            block.pins.append(Pin(net, "Metal3", box, use={"VSS": "GROUND", "VDD": "POWER"}.get(net, "SIGNAL")))
        else:
            block.add("Metal3", box, net)
        for point in points:
            via(block, "Via2", x, point.y, net)
            if point.ring:
                block.add("Metal2", (snap(x - PAD), snap(point.y - PAD), snap(x + PAD), snap(point.y + PAD)), net)
                via(block, "Via1", x, point.y, net)
        if net in labels:
            block.labels.append(Label(net, "Metal3", (x, ys[0])))

    # outline and one thick-oxide box over all parts
    extents = [moved_box(i.placement.boundary, i.origin) for i in block.instances]
    block.boundary = tuple(snap(v) for v in union(extents))
    oxides = [moved_box(i.placement.thick_oxide, i.origin) for i in block.instances if i.placement.thick_oxide]
    if oxides:
        block.thick_oxide = union(oxides)
    x0, y0 = block.boundary[:2]
    return shifted(block, -x0, -y0)


def moved_box(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


def track_left(child: Placement) -> float:
    """The left end that most tracks share, which is where the devices start."""
    ends = [s.box[0] for s in tracks_of(child)]
    return max(set(ends), key=ends.count) if ends else child.boundary[0]


def tracks_of(child: Placement, net: str | None = None):
    return [s for s in child.shapes if s.layer == "Metal2" and (net is None or s.net == net)
            and abs((s.box[3] - s.box[1]) - R.mn_width) < 1e-6 and s.box[2] - s.box[0] > 2 * R.mn_width]


def landings_of(child: Placement, port: str) -> list[Landing]:
    """A port's Metal2 tracks, and for a ring, its lower and upper sides on Metal1."""
    runs: dict[float, list[list[float]]] = {}
    for s in sorted(tracks_of(child, port), key=lambda s: s.box[0]):
        y = round((s.box[1] + s.box[3]) / 2, 4)
        spans = runs.setdefault(y, [])
        if spans and s.box[0] <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], s.box[2])
        else:
            spans.append([s.box[0], s.box[2]])
    found = [Landing(x0 + INSET, x1 - INSET, y, False) for y, spans in runs.items() for x0, x1 in spans]
    for pin in child.pins:
        if pin.name == port and pin.layer == "Metal1":
            x0, y0, x1, _ = pin.box
            found.append(Landing(x0 + WIDTH + PAD, x1 - WIDTH - PAD, y0 + WIDTH / 2, True))
    if not found:
        raise ValueError(f"{child.name}: port {port} has no Metal2 track and no ring to land on")
    return found


def via(block: Placement, layer: str, x: float, y: float, net: str):
    block.add(layer, (snap(x - HALF_VIA), snap(y - HALF_VIA), snap(x + HALF_VIA), snap(y + HALF_VIA)), net)


def shifted(block: Placement, dx: float, dy: float) -> Placement:
    from .ring import moved

    placed = moved(block, dx, dy)
    placed.instances = [replace(i, origin=(snap(i.origin[0] + dx), snap(i.origin[1] + dy))) for i in block.instances]
    return placed
