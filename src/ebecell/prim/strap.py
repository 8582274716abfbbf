"""The shielded match-line strap: ML between two VSS shields that are tied at both ends one metal below."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import fields, kit
from ..draw import snap, snap_up
from ..kit import Rules as R
from ..placement import Placement, Pin
from .ring import CLEARANCE, WIDTH, check_name, finish

PORTS = ["ML", "VSS"]
RINGS = ("none", "ptap", "ntap")

# strap metal: the metal below it for the crossbars, the via between them, and that via's
# enclosure on the lower metal (Via3 and Metal4 take the Via2 and Metal3 values in SG13G2)
LEVELS = {
    "Metal2": ("Metal1", "Via1", R.m1_over_via),
    "Metal3": ("Metal2", "Via2", R.mn_over_via),
    "Metal4": ("Metal3", "Via3", R.mn_over_via),
}

# Mn.e asks for more space beside a line wider than 0.39 um once the parallel run passes 1 um,
# which every strap does
WIDE_LINE = 0.39
WIDE_SPACE = 0.24

# The crossbar is as wide as the via plus an endcap on both sides. The narrow enclosure then falls
# on two opposite sides only, which the endcap rules allow, so the crossbar ends just past the via.
CROSSBAR = snap(R.via + 2 * R.via_endcap)


def snap_down(value: float) -> float:
    return round(math.floor(value / kit.GRID + 1e-6) * kit.GRID, 4)


@dataclass
class MatchLineStrap:
    """A straight ML wire with a VSS shield on each side, the shields joined at both ends."""

    metal: str = fields.choice("Metal3", tuple(LEVELS), "metal of the signal and its shields")
    length: float = fields.length(20.0, 2.0, 200.0, "length of the strap")
    width: float = fields.length(R.mn_width, R.mn_width, 2.0, "width of the signal wire")
    space: float = fields.length(R.mn_space, R.mn_space, 2.0, "space from the signal to each shield")
    shield: float = fields.length(0.0, 0.0, 2.0, "width of each shield, 0 for the signal's width")
    ring: str = fields.choice("none", RINGS, "guard ring around the strap")
    name: str = "strap"
    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")

    def __post_init__(self):
        fields.check(self)
        check_name(self.name)
        if 0 < self.shield < R.mn_width - fields.SLACK:
            raise ValueError(f"shield = {self.shield:g} um is below the {R.mn_width:g} um minimum of "
                             f"{self.metal}, allowed 0 or {R.mn_width:g} to 2 um")
        widest = max(self.width, self.shield_width)
        if widest > WIDE_LINE + fields.SLACK and self.space < WIDE_SPACE - fields.SLACK:
            raise ValueError(f"space = {self.space:g} um is below the {WIDE_SPACE:g} um that {self.metal} needs "
                             f"beside a {widest:g} um wire, allowed {WIDE_SPACE:g} to 2 um")

    @property
    def shield_width(self) -> float:
        return self.shield or self.width

    def place(self) -> Placement:
        lower, via, lower_over = LEVELS[self.metal]
        length, width, space, shield = self.length, self.width, self.space, self.shield_width

        # A shield of an odd number of grid steps cannot centre the via, so the via sits low by half a step.
        # Metal1 needs more enclosure than the shield gives, and its crossbar then pokes out by the margin.
        via_in_shield = snap_down((shield - R.via) / 2)
        margin = snap_up(max(0.0, lower_over - via_in_shield))

        # wires from the bottom up
        low_shield = (margin, snap(margin + shield))
        signal = (snap(low_shield[1] + space), snap(low_shield[1] + space + width))
        high_shield = (snap(signal[1] + space), snap(signal[1] + space + shield))
        via_rows = [snap(edge + via_in_shield) for edge in (low_shield[0], high_shield[0])]
        bar_low, bar_high = snap(via_rows[0] - lower_over), snap(via_rows[1] + R.via + lower_over)
        top = max(high_shield[1], bar_high)
        placement = Placement(name=self.name, ports=list(PORTS), boundary=(0.0, 0.0, length, top),
                              comment=repr(self))
        placement.pins.append(Pin("ML", self.metal, (0.0, signal[0], length, signal[1]), direction="INOUT"))
        for bottom, top_edge in (low_shield, high_shield):
            placement.pins.append(Pin("VSS", self.metal, (0.0, bottom, length, top_edge), use="GROUND"))

        # crossbars and vias at both ends
        for x0 in (0.0, snap(length - CROSSBAR)):
            via_x = snap(x0 + R.via_endcap)
            for y in via_rows:
                placement.add(via, (via_x, y, snap(via_x + R.via), snap(y + R.via)), "VSS")
            placement.add(lower, (x0, bar_low, snap(x0 + CROSSBAR), bar_high), "VSS")
        if self.ring == "ptap":
            self.tie_to_ring(placement, (low_shield[0] + low_shield[1]) / 2, lower)
        if self.ring != "none":
            return finish(placement, placement.boundary, None, self.ring)
        return placement

    def tie_to_ring(self, placement: Placement, y: float, lower: str):
        """The ptap ring is VSS too: a stub on the crossbar metal from each crossbar to the ring's
        strap, and vias down to its Metal1, so that the ring and the shields are one net."""
        x0, _, x1, _ = placement.boundary
        sides = (snap(x0 - CLEARANCE["ptap"] - WIDTH / 2), snap(x1 + CLEARANCE["ptap"] + WIDTH / 2))
        half = R.mn_width / 2
        reach = snap(R.via / 2 + R.via_endcap)
        for side, end in zip(sides, (x0, x1)):
            low, high = sorted((side, end))
            placement.add(lower, (snap(low - reach), snap(y - half), snap(high + reach), snap(y + half)), "VSS")
            levels = {"Metal1": [], "Metal2": [("Via1", "Metal1")], "Metal3": [("Via2", "Metal2"), ("Via1", "Metal1")]}
            for cut, below in levels[lower]:
                placement.add(cut, (side - R.via / 2, y - R.via / 2, side + R.via / 2, y + R.via / 2), "VSS")
                # pads long enough for the area rule, along the ring's side
                along = snap_up(max(R.mn_area, R.m1_area) / (2 * R.mn_width)) if below == "Metal2" else reach
                placement.add(below, (snap(side - half - 0.005), snap(y - along), snap(side + half + 0.005), snap(y + along)), "VSS")
