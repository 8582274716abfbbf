"""Drawing helpers shared by the generators: devices on a contact grid, poly contacts and via stacks."""

from __future__ import annotations

import math

from .kit import GRID, Rules as R
from .placement import Device, Placement

HALF_CONT = R.cont / 2
HALF_VIA = R.via / 2


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def um(value: float) -> str:
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def mos(placement: Placement, name: str, model: str, x_contact: float, y_activ: float, w: float, l: float,
        gate: str, left: str, right: str, bulk: str) -> Device:
    """One finger whose left contact column is centred on x_contact and whose Activ starts at y_activ."""
    pcell = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    x = snap(x_contact - HALF_CONT - R.activ_over_cont)
    device = Device(name=name, pcell=pcell, model=model, origin=(x, snap(y_activ)),
                    params={"w": um(w), "l": um(l), "ng": "1"},
                    nets={"d": right, "g": gate, "s": left, "b": bulk})
    placement.devices.append(device)
    return device


def poly_contact(placement: Placement, x: float, y: float, net: str, pad=(HALF_CONT + R.m1_endcap, HALF_CONT)):
    """A contact on gate poly with a Metal1 pad of the given half sizes, or none where the caller draws it."""
    placement.add("Cont", (x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT), net)
    if pad:
        half_x, half_y = pad
        placement.add("Metal1", (x - half_x, y - half_y, x + half_x, y + half_y), net)
    poly = HALF_CONT + R.poly_over_cont
    placement.add("GatPoly", (x - poly, y - poly, x + poly, y + poly), net)


def via(placement: Placement, level: int, x: float, y: float, net: str):
    """Via1 (level 1) or Via2 (level 2) alone; the metals around it are drawn by the caller."""
    placement.add(f"Via{level}", (x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA), net)


def metal_pad(placement: Placement, layer: str, x: float, y: float, half_x: float, half_y: float, net: str):
    placement.add(layer, (x - half_x, y - half_y, x + half_x, y + half_y), net)
