"""Runs a bench deck standalone with the kit's models at one corner and prints its figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hv33.limits.toml"
KIT = "ihp-sg13g2"

MODEL_LINE = re.compile(r"(?i)^\.lib\s+(\S*cornerMOS[lh]v\.lib)\s+mos_[a-z]{2}(\w*)\s*$")
INCLUDE_LINE = re.compile(r"""(?i)^\.inc(?:lude)?\s+['"]?([^'"\s]+)['"]?\s*$""")
VDD_LINE = re.compile(r"(?i)^\.param\s+vdd\s*=\s*\S+\s*$")
TEMP_LINE = re.compile(r"(?i)^\.(temp\b|options?\b.*\btemp\s*=)")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR_LINE = re.compile(
    r"(?i)^\s*(error|fatal)\b|\berror:|timestep too small|simulation\(s\) aborted|undefined parameter|"
    r"unable to open|could not find a valid modelname|no such vector|ic on non-existent node|"
    r"is not a valid .* line, ignored|too (few|many) parameters for subcircuit|unknown subckt|"
    r"\bmeas\w*\b.*\bfailed\b|^\s*\w+\s*=\s*failed\s*$")


class DeckError(RuntimeError):
    pass


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def prepare(deck, corner, netlist=None):
    """The deck's text with the corner's models, vdd and temperature, and with whole include paths."""
    lines = Path(deck).read_text().split("\n")
    found = {"model": 0, "vdd": 0, "include": 0}
    out = [lines[0], f".temp {corner['temp']}"]

    for line in lines[1:]:
        text = line.strip()
        if TEMP_LINE.match(text):
            raise DeckError(f"{deck}: '{text}': the corner sets the temperature, so the deck must not")

        if model := MODEL_LINE.match(text):
            found["model"] += 1
            out.append(f".lib {model[1]} mos_{corner['process']}{model[2]}")
        elif VDD_LINE.match(text):
            found["vdd"] += 1
            out.append(f".param vdd={corner['vdd']}")
        elif include := INCLUDE_LINE.match(text):
            path = Path(os.path.expandvars(include[1]))
            path = path if path.is_absolute() else (Path(deck).resolve().parent / path).resolve()
            if "libs.tech" in path.parts or netlist is None:
                out.append(f'.include "{path}"')
            else:
                found["include"] += 1
                if found["include"] == 1:
                    out.append(f'.include "{Path(netlist).resolve()}"')
        else:
            out.append(line)

    if found["model"] == 0:
        raise DeckError(f"{deck}: no '.lib cornerMOShv.lib mos_tt' line to set the corner on")
    if found["vdd"] != 1:
        raise DeckError(f"{deck}: needs exactly one default '.param vdd=...', has {found['vdd']}")
    if netlist is not None and found["include"] == 0:
        raise DeckError(f"{deck}: has no .include for the netlist {netlist} to replace")
    return "\n".join(out)


def check(stdout, stderr, code):
    """Raises on any ngspice error, in either stream, or on a failing exit code."""
    bad = [line.strip() for line in (stdout + "\n" + stderr).split("\n") if ERROR_LINE.search(line)]
    if bad or code != 0:
        reasons = bad[:5] or [f"exit code {code}"]
        raise DeckError("ngspice failed: " + "; ".join(reasons))


def figures(stdout, wanted=()):
    """{name: value} of the lines 'name = number', as print and meas write them (meas may add 'at=' and the like
    after the number). A value that is not a finite number is an error."""
    values = {}
    for line in stdout.split("\n"):
        if not (match := FIGURE_LINE.match(line)):
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise DeckError(f"unparsable figure line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DeckError(f"figure {name} is {text}")
        if name in values:
            raise DeckError(f"figure {name} is printed twice")
        values[name] = value

    if not values:
        raise DeckError("the deck printed no figures")
    if missing := [name for name in wanted if name not in values]:
        raise DeckError(f"missing figures: {', '.join(missing)}")
    return values


def run(deck, corner="tt", netlist=None, timeout=120, wanted=(), scratch=None):
    """Figures of one run. The scratch folder (made in scratch, else the system's temporary folder) is removed
    after a good run and kept after a failed one."""
    table = corners()
    if corner not in table:
        raise DeckError(f"unknown corner {corner}, expected one of {', '.join(table)}")
    if not (ngspice := shutil.which("ngspice")):
        raise DeckError("ngspice is not on PATH")
    if not (pdk_root := os.environ.get("PDK_ROOT")):
        raise DeckError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not spiceinit.is_file():
        raise DeckError(f"the kit's {spiceinit} is missing")

    text = prepare(deck, table[corner], netlist)
    folder = Path(tempfile.mkdtemp(prefix=f"run_deck_{Path(deck).stem}_{corner}_", dir=scratch))
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    environment = os.environ | {"PDK": KIT, "SPICE_USERINIT_DIR": str(folder)}

    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice ran past {timeout} s, see {folder}") from None
    (folder / "stdout.log").write_text(done.stdout)
    (folder / "stderr.log").write_text(done.stderr)

    try:
        check(done.stdout, done.stderr, done.returncode)
        values = figures(done.stdout, wanted)
    except DeckError as error:
        raise DeckError(f"{deck} at {corner}: {error} (see {folder})") from None
    shutil.rmtree(folder)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="include this file in place of the deck's own .include")
    parser.add_argument("--timeout", type=int, default=120, help="seconds")
    parser.add_argument("--figure", action="append", default=[], help="a figure that must be printed")
    arguments = parser.parse_args()

    try:
        values = run(arguments.deck, arguments.corner, arguments.netlist, arguments.timeout, arguments.figure)
    except DeckError as error:
        sys.exit(f"run_deck: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
