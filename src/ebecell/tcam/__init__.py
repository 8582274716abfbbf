from .cell import TcamCell
from .tile import TcamTile

__all__ = ["TcamCell", "TcamTile"]
