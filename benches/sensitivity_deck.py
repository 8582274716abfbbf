#!/usr/bin/env python3
"""Writes benches/mlsa_sensitivity.sp for the extracted default sense amplifier.

The extracted netlist names its devices by number, one for each finger, so the deck is written
from build/extracted/mlsa.spice (signoff extract signoff/mlsa.toml mlsa) and has to be written
again whenever the layout changes."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "mlsa.spice"
DECK = ROOT / "benches" / "mlsa_sensitivity.sp"

# one side of each matched pair: gate, the drain or source it must reach, the other one, bulk
GROUPS = {
    "pair": ("nmos", "ML", "x1", "t", "VSS"),
    "latch": ("nmos", "outp", "outn", "x1", "VSS"),
    "latchp": ("pmos", "outp", "outn", "VDD", "VDD"),
}
CHANGES = (("threshold", "delvto", "0.01"), ("factor", "factuo", "1.01"), ("length", "l", "0.99"), ("width", "w", "1.01"))

HEAD = """mlsa_sensitivity, input-referred offset of the extracted sense amplifier for a small change of one device of each matched pair
.lib cornerMOShv.lib mos_tt
.include ../build/mlsa/mlsa.spice
.param vdd=3.3

* Written by benches/sensitivity_deck.py from the extracted default build; its device names are the
* extracted fingers of the line side of the input pair, the latch NMOS and the latch PMOS.
.param step={vdd/33} middle={vdd-step/2} d=0
vsupply vdd 0 {vdd}
vvref vref 0 {middle-d/2}
vline line 0 {middle+d/2}
vch ch 0 pwl(0 0 1n 0 1.05n {vdd})
vse se 0 pwl(0 0 1.5n 0 1.55n {vdd})
xpre ml ch line vdd sg13_hv_pmos w=2u l=0.45u ng=2
xseg 0 ml 0 0 sg13_hv_nmos w=2.11u l=2u ng=2
xdut ml vref ch se match vdd 0 mlsa
.ic v(xdut.qb)={vdd/2}

.control
set num_threads=1
"""

TRIM = """  let low = -0.1
  let high = 0.1
  let count = 0
  while count lt 14
    let middle = (low + high)/2
    set value = $&middle
    alterparam d = $value
    reset
"""

TAIL = """    tran 10p 5n
    let answer = v(match)[length(v(match)) - 1]
    if answer gt v(vdd)[0]/2
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  let offsets[case] = (low + high)/2*1000
  let case = case + 1
end
"""


def fingers(text: str) -> dict[str, list[tuple[str, str]]]:
    """The extracted fingers of each group, as (name, kind)."""
    found = {group: [] for group in GROUPS}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        if len(words) < 6:
            raise SystemExit(f"sensitivity_deck: cannot read the device line {line!r}")
        name, drain, gate, source, bulk, model = words[:6]
        for group, (kind, want_gate, reach, other, want_bulk) in GROUPS.items():
            if model == f"sg13_hv_{kind}" and gate == want_gate and bulk == want_bulk and {drain, source} == {reach, other}:
                found[group].append((name.lower(), kind))
    for group, names in found.items():
        if not names:
            raise SystemExit(f"sensitivity_deck: no finger of {group} in {NETLIST}")
    return found


def deck(found) -> str:
    lines = [HEAD, "* sizes of the altered fingers, printed so that a stale deck shows"]
    for group, names in found.items():
        for k, (name, kind) in enumerate(names):
            for size in ("l", "w"):
                lines.append(f"let {group}_{size}_{k} = @n.xdut.{name}.nsg13_hv_{kind}[{size}]")
    lines.append("")
    cases = [(group, figure, parameter, factor) for group in found for figure, parameter, factor in CHANGES]
    lines += ["* case 0 is the comparator as drawn; each other case moves every finger of one device",
              f"let cases = {len(cases) + 1}", "let offsets = vector(cases)", "let case = 0", "while case lt cases",
              TRIM.rstrip("\n")]
    for index, (group, figure, parameter, factor) in enumerate(cases, 1):
        lines.append(f"    if case eq {index}")
        for k, (name, kind) in enumerate(found[group]):
            target = f"@n.xdut.{name}.nsg13_hv_{kind}[{parameter}]"
            value = factor if parameter in ("delvto", "factuo") else f"{group}_{parameter}_{k}*{factor}"
            lines.append(f"      alter {target} = {value}")
        lines.append("    end")
    lines.append(TAIL.rstrip("\n"))
    lines += ["", "* offset moved per mV of threshold, and per % more current factor, length and width"]
    names = []
    for index, (group, figure, parameter, factor) in enumerate(cases, 1):
        scale = "10" if parameter == "delvto" else "-1" if parameter == "l" else "1"
        lines.append(f"let {group}_{figure} = (offsets[{index}] - offsets[0])/{scale}")
        names.append(f"{group}_{figure}")
    for group in found:
        lines += [f"let {group}_finger_l_um = {group}_l_0*1e6", f"let {group}_finger_w_um = {group}_w_0*1e6"]
    sizes = " ".join(f"{group}_finger_{size}_um" for group in found for size in ("l", "w"))
    lines += ["let base_offset_mv = offsets[0]", f"print base_offset_mv {' '.join(names)}",
              f"print {sizes}", ".endc", "", ".end", ""]
    return "\n".join(lines)


def main():
    if not NETLIST.exists():
        raise SystemExit(f"sensitivity_deck: {NETLIST} is missing; run signoff extract signoff/mlsa.toml mlsa")
    DECK.write_text(deck(fingers(NETLIST.read_text())))
    print(f"wrote {DECK}")


if __name__ == "__main__":
    sys.exit(main())
