from .cell import TcamCell
from .drivers import ColumnDrivers
from .link import ReplicaTiming, SegmentLink
from .tile import TcamTile
from .word import ReplicaWord, TcamWord

__all__ = ["ColumnDrivers", "ReplicaTiming", "ReplicaWord", "SegmentLink", "TcamCell", "TcamTile", "TcamWord"]
