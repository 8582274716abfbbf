"""A small array of ternary cells, stepped without mirroring, so that abutment is held to the rules."""

from __future__ import annotations

from dataclasses import dataclass

from .. import fields
from ..placement import Instance, Pin, Placement
from .cell import CellSizes, TcamCell, check_name

BY_ROW = ("WLA", "WLB", "ML", "MG", "VDD", "VSS")
BY_COLUMN = ("SH", "SL")


@dataclass
class TcamTile(CellSizes):
    """rows words of cols bits, with SH and SL numbered by column and the word lines, ML and MG by row."""

    rows: int = fields.integer(2, 1, 16, "words")
    cols: int = fields.integer(2, 1, 16, "bits a word")
    name: str = ""

    def __post_init__(self):
        super().__post_init__()
        self.name = self.name or f"tcam_tile{self.rows}x{self.cols}"
        check_name(self.name)
        self.cell = TcamCell(l=self.l, wn=self.wn, wp=self.wp, ms_w=self.ms_w, name=f"{self.name}_cell")

    def net(self, port: str, row: int, col: int) -> str:
        if port in ("VDD", "VSS"):
            return port
        return f"{port}{row}" if port in BY_ROW else f"{port}{col}"

    def place(self) -> Placement:
        cell = self.cell.place()
        x0, y0, x1, y1 = cell.boundary
        width, height = x1 - x0, y1 - y0
        ports = [f"{port}{col}" for col in range(self.cols) for port in BY_COLUMN]
        ports += [f"{port}{row}" for row in range(self.rows) for port in ("WLA", "WLB", "ML", "MG")]
        tile = Placement(name=self.name, ports=ports + ["VDD", "VSS"],
                         boundary=(0.0, 0.0, round(self.cols * width, 4), round(self.rows * height, 4)),
                         comment=repr(self))

        # cells, and their pins gathered by the tile's net
        pieces: dict[tuple, list] = {}
        for row in range(self.rows):
            for col in range(self.cols):
                x, y = round(col * width - x0, 4), round(row * height - y0, 4)
                nets = {port: self.net(port, row, col) for port in cell.ports}
                tile.instances.append(Instance(f"X{row}_{col}", cell, (x, y), nets))
                for pin in cell.pins:
                    bx0, by0, bx1, by1 = pin.box
                    key = (nets[pin.name], pin.layer, pin.direction, pin.use)
                    pieces.setdefault(key, []).append((bx0 + x, by0 + y, bx1 + x, by1 + y))

        # a run of abutting pieces becomes one pin
        for (net, layer, direction, use), boxes in pieces.items():
            for box in joined(boxes):
                tile.pins.append(Pin(net, layer, box, direction, use))
        return tile


def joined(boxes):
    """Boxes that touch end to end with the same cross-section, merged into one."""
    boxes = sorted(set(boxes))
    merged = True
    while merged:
        merged = False
        for i, a in enumerate(boxes):
            for b in boxes[i + 1:]:
                same_x = (a[0], a[2]) == (b[0], b[2]) and a[1] <= b[3] and b[1] <= a[3]
                same_y = (a[1], a[3]) == (b[1], b[3]) and a[0] <= b[2] and b[0] <= a[2]
                if same_x or same_y:
                    boxes.remove(a)
                    boxes.remove(b)
                    boxes.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
                    merged = True
                    break
            if merged:
                break
    return sorted(boxes)
