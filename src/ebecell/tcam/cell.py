"""The ternary cell as a typed object."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields, kit
from ..placement import Placement
from . import layout


@dataclass
class TcamCell:
    """The all-CMOS ternary cell: two latches, pass devices NA and NB, a hold stack and the pull-down MS."""

    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")
    l: float = fields.length(0.45, 0.45, 0.60, "gate length of every device")
    wn: float = fields.length(0.30, 0.30, 0.60, "width of every NMOS")
    wp: float = fields.length(0.30, 0.30, 0.60, "width of every PMOS")
    name: str = "tcam_cell"

    def __post_init__(self):
        fields.check(self)
        # the gate centres fall half a pitch from the contacts, so L must sit on twice the 5 nm grid
        if not kit.on_grid(self.l / 2):
            raise ValueError(f"l = {self.l:g} um is off the 10 nm grid that the cell's gate columns need")
        fields.check_fingers("sg13_hv_nmos", self.wn, 1)
        fields.check_fingers("sg13_hv_pmos", self.wp, 1)
        if not self.name.isidentifier():
            raise ValueError(f"name = {self.name!r} is no valid cell name")

    def place(self) -> Placement:
        placement = layout.cell_placement(self.l, self.wn, self.wp, self.name)
        placement.comment = repr(self)
        placement.thick_oxide = self.thick_oxide()
        return placement

    def thick_oxide(self):
        grid = layout.Grid(self.l, self.wn, self.wp)
        return layout.thick_oxide((0.0, 0.0, grid.width, grid.height))
