"""The ternary cell as a typed object."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields, kit
from ..placement import Placement
from . import layout


@dataclass
class CellSizes:
    """Device sizes of the ternary cell, shared by everything that is built from it."""

    kit: str = fields.choice(kit.KIT, (kit.KIT,), "process kit")
    l: float = fields.length(0.45, 0.45, 0.60, "gate length of every device")
    wn: float = fields.length(0.30, 0.30, 0.60, "width of every NMOS")
    wp: float = fields.length(0.30, 0.30, 0.60, "width of every PMOS")
    ms_w: float = fields.length(0.30, 0.30, 0.60, "width of the match-line pull-down MS")

    def __post_init__(self):
        fields.check(self)
        # the gate centres fall half a pitch from the contacts, so L must sit on twice the 5 nm grid
        if not kit.on_grid(self.l / 2):
            raise ValueError(f"l = {self.l:g} um is off the 10 nm grid that the cell's gate columns need")
        fields.check_fingers("sg13_hv_nmos", self.wn, 1)
        fields.check_fingers("sg13_hv_pmos", self.wp, 1)
        fields.check_fingers("sg13_hv_nmos", self.ms_w, 1)


def check_name(name: str):
    if not name.isidentifier():
        raise ValueError(f"name = {name!r} is no valid cell name")


@dataclass
class TcamCell(CellSizes):
    """The all-CMOS ternary cell: two latches, pass devices NA and NB with a PMOS each, a hold stack and the pull-down MS on MG."""

    name: str = "tcam_cell"

    def __post_init__(self):
        super().__post_init__()
        check_name(self.name)

    def place(self) -> Placement:
        placement = layout.cell_placement(self.l, self.wn, self.wp, self.name, self.ms_w)
        placement.comment = repr(self)
        return placement
