"""Analog primitives: device arrays, matched pairs, mirrors, guard rings and the shielded strap."""

from .array import DeviceArray, Mirror, Pair
from .ring import GuardRing
from .strap import MatchLineStrap

__all__ = ["DeviceArray", "GuardRing", "MatchLineStrap", "Mirror", "Pair"]
