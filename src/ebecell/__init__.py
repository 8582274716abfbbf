"""Ternary CAMs and analog primitives for the 3.3 V domain of IHP SG13G2."""

from .fields import check, check_fingers
from .gds import write_gds
from .lef import write_lef
from .placement import Device, Label, Pin, Placement, Shape
from .spice import write_spice
from .units import format_length, length_um, parse
from .views import write_views

__all__ = [
    "Device", "Label", "Pin", "Placement", "Shape",
    "check", "check_fingers", "format_length", "length_um", "parse",
    "write_gds", "write_lef", "write_spice", "write_views",
]


PRIMITIVES = ("DeviceArray", "Pair", "Mirror", "GuardRing", "MatchLineStrap")


def __getattr__(name):
    # the layout generators may be missing or broken while the rest is in use
    if name in ("TcamCell", "TcamTile", "TcamWord", "ReplicaWord", "SegmentLink", "ColumnDrivers", "ControlCorner", "TcamArray"):
        from . import tcam

        return getattr(tcam, name)
    if name in ("MatchLineSA", "VrefGenerator"):
        from . import sense

        return getattr(sense, name)
    if name in PRIMITIVES:
        from . import prim

        return getattr(prim, name)
    raise AttributeError(f"module 'ebecell' has no attribute {name!r}")
