"""The ebecell command."""

from __future__ import annotations

import argparse
import dataclasses
import subprocess
import sys
from pathlib import Path

from . import fields, kit, views


def tcam_cell():
    from .tcam import TcamCell

    return TcamCell


def tcam_tile():
    from .tcam import TcamTile

    return TcamTile


# Each block command builds one object; its class is imported only when its
# command runs, so that the other commands work while a generator is broken.
BLOCKS = {
    "cell": (tcam_cell, "one ternary CAM cell (TcamCell)"),
    "tile": (tcam_tile, "a small array of ternary CAM cells (TcamTile)"),
}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"ebecell: error: {one_line(message)}\n")


def one_line(message) -> str:
    return " ".join(str(message).split())


def fail(message) -> int:
    print(f"ebecell: error: {one_line(message)}", file=sys.stderr)
    return 1


def describe(item: dataclasses.Field) -> str:
    meta = item.metadata
    parts = [meta.get("doc") or item.name]
    if item.default is not dataclasses.MISSING:
        unit = f" {meta['unit']}" if meta.get("unit") else ""
        parts.append(f"default {item.default}{unit}")
    if "kind" in meta:
        parts.append(fields.span(item))
    return "; ".join(parts)


def add_block_options(parser: argparse.ArgumentParser, block) -> list[dataclasses.Field]:
    """One --NAME option per dataclass field of the block."""
    items = [item for item in dataclasses.fields(block) if item.init]
    for item in items:
        options = dict(dest=item.name, default=None, help=describe(item))
        if item.metadata.get("kind") == "choice":
            options["choices"] = item.metadata["options"]
        else:
            options["metavar"] = item.metadata.get("kind", "value").upper()
        parser.add_argument("--" + item.name.replace("_", "-"), **options)
    if "kit" not in {item.name for item in items}:
        parser.add_argument("--kit", default=kit.KIT, help=f"process kit; default {kit.KIT}")
    return items


def build_parser(command: str | None) -> tuple[Parser, dict]:
    parser = Parser(prog="ebecell", description="Ternary CAMs and analog primitives for IHP SG13G2, 3.3 V devices.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND", required=True)
    loaded = {}
    for name, (load, summary) in BLOCKS.items():
        sub = commands.add_parser(name, help=summary, description=summary)
        sub.add_argument("-o", "--outdir", required=True, type=Path, help="output folder for NAME.spice, .gds, .lef")
        if name == command:
            block = load()
            loaded[name] = (sub, block, add_block_options(sub, block))
    return parser, loaded


def generate(block, values: dict, outdir: Path) -> int:
    try:
        obj = fields.check(block(**values))
        placement = obj.place()
        views.write_views(placement, outdir)
    except (ValueError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        return fail(error)
    devices = [device for cell in [placement, *flat(placement)] for device in cell.devices]
    transistors = sum(device.model is not None for device in devices)
    taps = len(devices) - transistors
    print(f"{placement.name}: {transistors} transistors, {taps} taps, {placement.area_um2():.2f} um2 boundary, written to {outdir}")
    return 0


def flat(placement):
    """The placement of every instance below placement, once for each time it is placed."""
    for instance in placement.instances:
        yield instance.placement
        yield from flat(instance.placement)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)

    # the command is the first word; the top level takes no option with a value
    command = next((word for word in argv if not word.startswith("-")), None)
    try:
        parser, loaded = build_parser(command)
    except ImportError as error:
        return fail(f"the {command} generator is not available: {error}")

    try:
        args = parser.parse_args(argv)
        sub, block, items = loaded[args.command]
        values = {}
        try:
            if "kit" not in {item.name for item in items}:
                kit.check_kit(args.kit)
            for item in items:
                text = getattr(args, item.name)
                if text is not None:
                    values[item.name] = fields.convert(item, text)
        except ValueError as error:
            sub.error(str(error))
    except SystemExit as stop:
        return stop.code

    return generate(block, values, args.outdir)
