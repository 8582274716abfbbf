from .array import TcamArray
from .cell import TcamCell
from .control import ControlCorner
from .drivers import ColumnDrivers
from .link import ReplicaTiming, SegmentLink
from .tile import TcamTile
from .word import ReplicaWord, TcamWord

__all__ = ["ColumnDrivers", "ControlCorner", "ReplicaTiming", "ReplicaWord", "SegmentLink", "TcamArray", "TcamCell", "TcamTile", "TcamWord"]
