from .cell import TcamCell
from .control import ControlCorner
from .link import ReplicaTiming, SegmentLink
from .tile import TcamTile
from .word import ReplicaWord, TcamWord

__all__ = ["ControlCorner", "ReplicaTiming", "ReplicaWord", "SegmentLink", "TcamCell", "TcamTile", "TcamWord"]
