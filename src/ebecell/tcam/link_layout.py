"""Layout of a segment link on the cell's row pitch."""

from __future__ import annotations

import math

from ..draw import mos, snap, um
from ..placement import Device, Label, Pin, Placement
from .layout import STRIP, Grid, thick_oxide


def link_placement(link) -> Placement:
    g = Grid(link.l, link.wn, link.wp)
    cell_pins = {pin.name: pin for pin in cell_pins_of(link)}
    devices = link.devices()
    width = snap(max(2.0, sum(math.ceil(w / 0.3 - 1e-6) * g.pitch + 0.5 for _, _, w, *_ in devices) + 2.0))
    boundary = (0.0, 0.0, width, g.height)
    place = Placement(name=link.name, ports=list(link.ports), boundary=boundary, comment=repr(link),
                      thick_oxide=thick_oxide(boundary))

    # devices, provisional positions
    x = 1.0
    for name, model, w, drain, gate, source in devices:
        fingers = math.ceil(w / 0.3 - 1e-6)
        y = g.row if model.endswith("nmos") else g.pmos_row
        device = mos(place, name, model, x, y, w, link.l, gate, source, drain, "VSS" if model.endswith("nmos") else "VDD")
        place.devices[-1] = Device(device.name, device.pcell, dict(device.params, ng=str(fingers)), device.origin,
                                   device.nets, device.model)
        x = snap(x + fingers * g.pitch + 0.5)

    # rails and lines at the cell's tracks
    for name in ("VSS", "VDD", "MG"):
        for pin in [p for p in cell_pins_of(link) if p.name == name]:
            place.pins.append(Pin(name, pin.layer, (0.0, pin.box[1], width, pin.box[3]), pin.direction, pin.use))
    ml = cell_pins["ML"].box
    if link.first:
        place.pins.append(Pin("ML", "Metal3", (snap(width / 2), ml[1], width, ml[3])))
    else:
        place.pins.append(Pin("MLP", "Metal3", (0.0, ml[1], snap(width / 3), ml[3])))
        place.pins.append(Pin("ML", "Metal3", (snap(2 * width / 3), ml[1], width, ml[3])))
        place.labels.append(Label("OUT", "Metal1", (snap(width / 2), g.middle)))
    place.pins.append(Pin("CH", "Metal4", (0.0, snap(g.middle - 0.1), width, snap(g.middle + 0.1)), "INPUT"))
    return place


def cell_pins_of(link):
    from .cell import TcamCell

    return TcamCell(l=link.l, wn=link.wn, wp=link.wp, ms_w=link.ms_w).place().pins
