from .cell import TcamCell

__all__ = ["TcamCell"]
