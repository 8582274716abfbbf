from .cell import TcamCell
from .link import ReplicaTiming, SegmentLink
from .tile import TcamTile
from .word import ReplicaWord, TcamWord

__all__ = ["ReplicaTiming", "ReplicaWord", "SegmentLink", "TcamCell", "TcamTile", "TcamWord"]
