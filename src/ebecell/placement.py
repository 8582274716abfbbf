"""One placement per block: the single source of the SPICE, GDS and LEF views."""

from __future__ import annotations

from dataclasses import dataclass, field

Box = tuple[float, float, float, float]

# KLayout transformation names: M0 mirrors about the x axis, M90 about the y axis
ORIENTATIONS = ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")


def _box(box) -> Box:
    x0, y0, x1, y1 = (round(float(v), 4) for v in box)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box {box}")
    return (x0, y0, x1, y1)


@dataclass(frozen=True)
class Device:
    """A kit PCell with its string parameters and the nets on its terminals."""

    name: str
    pcell: str
    params: dict[str, str]
    origin: tuple[float, float]
    nets: dict[str, str]
    model: str | None = None
    orientation: str = "R0"

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise ValueError(f"device {self.name}: unknown orientation {self.orientation}")
        if not all(isinstance(value, str) for value in self.params.values()):
            raise ValueError(f"device {self.name}: PCell parameters must be strings")


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: str | None = None

    def __post_init__(self):
        object.__setattr__(self, "box", _box(self.box))


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: Box
    direction: str = "INOUT"
    use: str = "SIGNAL"

    def __post_init__(self):
        object.__setattr__(self, "box", _box(self.box))


@dataclass(frozen=True)
class Label:
    """A net name on a metal, for nets that are not ports but are probed by benches."""

    text: str
    layer: str
    at: tuple[float, float]


@dataclass(frozen=True)
class Instance:
    """A placement of our own placed inside another, unrotated or mirrored about the y axis (M90),
    with the net on each of its ports."""

    name: str
    placement: "Placement"
    origin: tuple[float, float]
    nets: dict[str, str]
    orientation: str = "R0"

    def __post_init__(self):
        if set(self.nets) != set(self.placement.ports):
            raise ValueError(f"instance {self.name}: nets given for {sorted(self.nets)}, "
                             f"ports are {sorted(self.placement.ports)}")
        if self.orientation not in ("R0", "M90"):
            raise ValueError(f"instance {self.name}: orientation {self.orientation} is neither R0 nor M90")

    def box(self, box) -> Box:
        """A box of the placed cell in the coordinates of the cell it is placed in."""
        x, y = self.origin
        if self.orientation == "M90":
            return (round(x - box[2], 4), round(y + box[1], 4), round(x - box[0], 4), round(y + box[3], 4))
        return (round(x + box[0], 4), round(y + box[1], 4), round(x + box[2], 4), round(y + box[3], 4))

    @property
    def bounds(self) -> Box:
        return self.box(self.placement.boundary)


@dataclass
class Placement:
    name: str
    ports: list[str]
    boundary: Box
    devices: list[Device] = field(default_factory=list)
    shapes: list[Shape] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    comment: str = ""
    thick_oxide: Box | None = None
    # a macro's LEF blocks each placed cell by one box a metal instead of listing every shape
    merged_obstructions: bool = False

    def children(self) -> list[Placement]:
        """Every placement below this one, each once, the deepest first."""
        found: dict[str, Placement] = {}
        for instance in self.instances:
            for child in [*instance.placement.children(), instance.placement]:
                if found.setdefault(child.name, child) is not child:
                    raise ValueError(f"two different placements are named {child.name}")
        return list(found.values())

    def add(self, layer: str, box, net: str | None = None) -> Shape:
        shape = Shape(layer, box, net)
        self.shapes.append(shape)
        return shape

    def nets(self) -> list[str]:
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys(device.nets.values()))
        for instance in self.instances:
            seen.update(dict.fromkeys(instance.nets.values()))
        return list(seen)

    def area_um2(self) -> float:
        x0, y0, x1, y1 = self.boundary
        return (x1 - x0) * (y1 - y0)
