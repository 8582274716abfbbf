"""The match-line sense amplifier, its offset sizing and the VREF generator."""

from .mlsa import MatchLineSA
from .sizing import size
from .vref import VrefGenerator

__all__ = ["MatchLineSA", "VrefGenerator", "size"]
