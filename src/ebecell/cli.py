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


def tcam(name):
    def load():
        from . import tcam as blocks

        return getattr(blocks, name)

    return load


def sense(name):
    def load():
        from . import sense as blocks

        return getattr(blocks, name)

    return load


def primitive(name):
    def load():
        from . import prim

        return getattr(prim, name)

    return load


# Each block command builds one object; its class is imported only when its
# command runs, so that the other commands work while a generator is broken.
BLOCKS = {
    "cell": (tcam_cell, "one ternary CAM cell (TcamCell)"),
    "tile": (tcam_tile, "a small array of ternary CAM cells (TcamTile)"),
    "link": (tcam("SegmentLink"), "a match-line segment link as a row cell: precharge, inverter, reset and footer (SegmentLink)"),
    "timing": (tcam("ReplicaTiming"), "the replica word's SE timing as a row cell: buffer and driver from TAP (ReplicaTiming)"),
    "word": (tcam("TcamWord"), "one TCAM word: cells in segments, links, reference and sense amplifier (TcamWord)"),
    "replica": (tcam("ReplicaWord"), "the replica word whose chain times SE from one link's output (ReplicaWord)"),
    "tcam": (tcam("TcamArray"), "the TCAM macro: word rows, replica row, column drivers and control corner (TcamArray)"),
    "drivers": (tcam("ColumnDrivers"), "the column drivers below the rows: a buffer for every SH and SL line (ColumnDrivers)"),
    "control": (tcam("ControlCorner"), "the macro's control corner: CH buffer, ENB inverter and VREF generator, ringed (ControlCorner)"),
    "mlsa": (sense("MatchLineSA"), "the match-line sense amplifier, sized for an offset target (MatchLineSA)"),
    "vref": (sense("VrefGenerator"), "the VREF generator, a step below VDD, switched by EN (VrefGenerator)"),
}

PRIMITIVES = {
    "array": (primitive("DeviceArray"), "unit devices placed by a pattern string (DeviceArray)"),
    "pair": (primitive("Pair"), "a matched pair, common-centroid or interdigitated (Pair)"),
    "mirror": (primitive("Mirror"), "a current mirror with an integer ratio (Mirror)"),
    "ring": (primitive("GuardRing"), "a ptap or ntap guard ring (GuardRing)"),
    "strap": (primitive("MatchLineStrap"), "a signal strap with VSS shields on both sides (MatchLineStrap)"),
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
    items = [item for item in dataclasses.fields(block) if item.init and item.metadata.get("cli", True)]
    for item in items:
        options = dict(dest=item.name, default=None, help=describe(item))
        if item.metadata.get("kind") == "flag":
            parser.add_argument("--" + item.name.replace("_", "-"), action="store_true", **options)
            continue
        if item.metadata.get("kind") == "choice":
            options["choices"] = item.metadata["options"]
        else:
            options["metavar"] = item.metadata.get("kind", "value").upper()
        parser.add_argument("--" + item.name.replace("_", "-"), **options)
    if "kit" not in {item.name for item in items}:
        parser.add_argument("--kit", default=kit.KIT, help=f"process kit; default {kit.KIT}")
    return items


def build_parser(words: list[str]) -> tuple[Parser, dict]:
    """The parser, with the options of the one block that words name loaded."""
    parser = Parser(prog="ebecell", description="Ternary CAMs and analog primitives for IHP SG13G2, 3.3 V devices.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND", required=True)
    loaded = {}

    def add(group, name, load, summary, key):
        sub = group.add_parser(name, help=summary, description=summary)
        sub.add_argument("-o", "--outdir", required=True, type=Path, help="output folder for NAME.spice, .gds, .lef")
        if words[:len(key)] == key:
            block = load()
            loaded[key[-1] if len(key) == 1 else "/".join(key)] = (sub, block, add_block_options(sub, block))

    for name, (load, summary) in BLOCKS.items():
        add(commands, name, load, summary, [name])
    prim = commands.add_parser("prim", help="an analog primitive", description="Analog primitives.")
    kinds = prim.add_subparsers(dest="primitive", metavar="KIND", required=True)
    for name, (load, summary) in PRIMITIVES.items():
        add(kinds, name, load, summary, ["prim", name])
    return parser, loaded


def generate(block, values: dict, outdir: Path) -> int:
    try:
        obj = fields.check(block(**values))
        placement = obj.place()
        views.write_views(placement, outdir)
    except (ValueError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        return fail(error)
    devices = [device for cell in [placement, *flat(placement)] for device in cell.devices]
    transistors = sum(device.model in kit.DEVICES for device in devices)
    resistors = sum(device.model is not None and device.model not in kit.DEVICES for device in devices)
    taps = len(devices) - transistors - resistors
    counts = f"{transistors} transistors" + (f", {resistors} resistors" if resistors else "") + (f", {taps} taps" if taps else "")
    print(f"{placement.name}: {counts}, {placement.area_um2():.2f} um2 boundary, written to {outdir}")
    if hasattr(obj, "report"):
        print(f"{placement.name}: {obj.report()}")
    return 0


def flat(placement):
    """The placement of every instance below placement, once for each time it is placed."""
    for instance in placement.instances:
        yield instance.placement
        yield from flat(instance.placement)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)

    # the command (and a primitive's kind) are the first words; the top level takes no option with a value
    words = [word for word in argv if not word.startswith("-")][:2]
    command = " ".join(words if words[:1] == ["prim"] else words[:1])
    try:
        parser, loaded = build_parser(words)
    except ImportError as error:
        return fail(f"the {command} generator is not available: {error}")

    try:
        args = parser.parse_args(argv)
        key = f"prim/{args.primitive}" if args.command == "prim" else args.command
        sub, block, items = loaded[key]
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
