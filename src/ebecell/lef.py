"""LEF view: an abstract with pins and obstructions taken from the placement."""

from __future__ import annotations

from . import kit
from .placement import Placement

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU", "OUTPUT TRISTATE")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")


def nm(value: float) -> int:
    return round(value * 1000)


def microns(count: int) -> str:
    whole, fraction = divmod(abs(count), 1000)
    text = f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")
    return "-" + text if count < 0 else text


def write_lef(placement: Placement) -> str:
    name = placement.name
    boundary = tuple(placement.boundary)
    x0, y0, x1, y1 = (nm(value) for value in boundary)

    def rect(box) -> str:
        left, bottom, right, top = (nm(value) for value in box)
        corners = (left - x0, bottom - y0, right - x0, top - y0)
        return "RECT " + " ".join(microns(value) for value in corners) + " ;"

    # header and outline, shifted so that the boundary starts at 0 0
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} {microns(-x0)} {microns(-y0)} ;",
        f"  SIZE {microns(x1 - x0)} BY {microns(y1 - y0)} ;",
        "  SYMMETRY X Y ;",
    ]

    # pins, one PIN for all shapes of a name
    pins: dict[str, list] = {}
    for pin in placement.pins:
        if pin.layer not in kit.METALS:
            raise ValueError(f"pin {pin.name} of {name} is on {pin.layer}, not on one of {', '.join(kit.METALS)}")
        if pin.name not in placement.ports:
            raise ValueError(f"pin {pin.name} of {name} is not a port")
        if pin.direction not in DIRECTIONS or pin.use not in USES:
            raise ValueError(f"pin {pin.name} of {name} has direction {pin.direction} and use {pin.use}")
        pins.setdefault(pin.name, []).append(pin)
    for pin_name, group in pins.items():
        if len({(pin.direction, pin.use) for pin in group}) > 1:
            raise ValueError(f"pin {pin_name} of {name} has shapes of different direction or use")
        lines += [f"  PIN {pin_name}", f"    DIRECTION {group[0].direction} ;", f"    USE {group[0].use} ;", "    PORT"]
        for layer in kit.METALS:
            boxes = [pin.box for pin in group if pin.layer == layer]
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {rect(box)}" for box in dict.fromkeys(boxes)]
        lines += ["    END", f"  END {pin_name}"]

    # The PCells draw Metal1 that the placement does not list, so with any device
    # the whole boundary is blocked on Metal1, and Metal1 shapes inside it add nothing.
    blocked = {layer: [] for layer in kit.METALS}
    if placement.merged_obstructions:
        for instance in placement.instances:
            alone = Placement(name="", ports=[], boundary=placement.boundary, instances=[instance])
            for layer in kit.METALS:
                boxes = [box for found, box in metal(alone) if found == layer]
                if boxes:
                    blocked[layer].append(bounding(boxes))
        for shape in placement.shapes:
            if shape.layer in kit.METALS:
                blocked[shape.layer].append(shape.box)
    elif placement.devices:
        blocked["Metal1"].append(boundary)
    for layer, box in ([] if placement.merged_obstructions else metal(placement)):
        if placement.devices and layer == "Metal1" and inside(box, boundary):
            continue
        blocked[layer].append(box)
    if any(blocked.values()):
        lines.append("  OBS")
        for layer, boxes in blocked.items():
            if boxes:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {rect(box)}" for box in dict.fromkeys(boxes)]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def metal(placement: Placement, dx: float = 0.0, dy: float = 0.0):
    """Every metal shape of the placement and of the cells placed in it, moved by dx, dy; a cell with
    devices blocks all of its Metal1, because the PCells draw Metal1 that no placement lists."""
    for shape in placement.shapes:
        if shape.layer in kit.METALS:
            x0, y0, x1, y1 = shape.box
            yield shape.layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    for instance in placement.instances:
        child = instance.placement

        def placed(box):
            x0, y0, x1, y1 = instance.box(box)
            return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)

        if child.devices:
            yield "Metal1", placed(child.boundary)
        for pin in child.pins:
            yield pin.layer, placed(pin.box)
        for layer, box in metal(child):
            yield layer, placed(box)


def bounding(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def inside(box, outer) -> bool:
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]
