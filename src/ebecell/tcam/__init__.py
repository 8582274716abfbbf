from .cell import TcamCell
from .link import ReferenceSegment, ReplicaTiming, SegmentLink
from .tile import TcamTile
from .word import ReplicaWord, TcamWord

__all__ = ["ReferenceSegment", "ReplicaTiming", "ReplicaWord", "SegmentLink", "TcamCell", "TcamTile", "TcamWord"]
