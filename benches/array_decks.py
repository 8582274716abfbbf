#!/usr/bin/env python3
"""Writes the benches of the tcam16x16 macro, each driving the macro's pins alone."""

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from word_decks import (BITS, CH_LOW_MIN, EDGE, LATCH, SEGMENT, SEGMENTS, SETUP, TAP, crossing,  # noqa: E402
                        key_lines, latch_ic, level, mismatches, ns)

ROWS = 16
LAST = f"ml{SEGMENTS - 1}"
MACRO = "tcam16x16"
# CH rises this long after EN in the wake-up deck; the datasheet's wake-up time
WAKE = 700.0
# EN rises this soon in every deck that starts awake. The operating point is found with EN low, so that the
# replica's word lines write 0 into its cells: LVS cannot tell its fifteen idle cells apart, so the extracted
# netlist has no names by which to set their latches. VREF is held at its level instead of discharging.
EN_UP = 0.05
# a write's word-line pulse and the data's lead and lag around it
PULSE = 2.0
# length of the standby run, in which the reference cells' latches leave their trip point
STANDBY = 20.0
# CH high in a search, long enough for MATCH at the slowest corner
EVALUATION = 4.0
DATA_LEAD = 0.3
# The datasheet's delays hold for CH driven by an inverter of kit devices, 8 um NMOS and 16 um PMOS at 0.45 um, and
# for 20 fF on every MATCH output. A second inverter before it made every run about a third longer.
CH_DRIVER = (8.0, 16.0)
MATCH_LOAD = "20f"


def dut() -> str:
    columns = " ".join(f"sh{bit} sl{bit}" for bit in range(BITS))
    rows = " ".join(f"wla{k}" for k in range(ROWS)) + " " + " ".join(f"wlb{k}" for k in range(ROWS))
    matches = " ".join(f"match{k}" for k in range(ROWS))
    return f"xdut {columns} {rows} ch en {matches} vdd 0 {MACRO}"


def row(k: int) -> str:
    return f"xdut.xw{k}"


def steps_pwl(steps: list[tuple[float, int]]) -> str:
    """A pin's levels as (time, level) steps, its level at 0 first; a pin that never changes is a DC level."""
    steps = [step for n, step in enumerate(steps) if n == 0 or step[1] != steps[n - 1][1]]
    if len(steps) == 1:
        return level(steps[0][1])
    points = [f"0 {level(steps[0][1])}"]
    for (time, new), (_, old) in zip(steps[1:], steps):
        points += [f"{ns(time)} {level(old)}", f"{ns(time + EDGE)} {level(new)}"]
    return "pwl(" + " ".join(points) + ")"


@dataclass
class Pins:
    """Steps of every pin. keys holds (time, key) with 2 as a global mask, or columns gives SH and SL directly."""

    ch: list[tuple[float, int]]
    en: list[tuple[float, int]] = field(default_factory=lambda: [(0.0, 0), (EN_UP, 1)])
    keys: list[tuple[float, list[int]]] = field(default_factory=list)
    columns: dict[str, list[tuple[float, int]]] = field(default_factory=dict)
    word_lines: dict[str, list[tuple[float, int]]] = field(default_factory=dict)

    def column(self, line: str) -> list[tuple[float, int]]:
        if line in self.columns:
            return self.columns[line]
        return [(time, key_lines(key)[line]) for time, key in self.keys]

    def rises(self) -> list[float]:
        return [time for (time, new), (_, old) in zip(self.ch[1:], self.ch) if new and not old]


@dataclass
class State:
    """Where the run starts. stored is each row's value (0, 1, 2 for X, 3 for QA = QB = 1); discharged is the
    first discharged segment of each row (SEGMENTS for none); prior_match is each comparator's last answer, or
    None for a reset comparator; expect_match sets the hold latch against the answer expected."""

    stored: list[list[int]]
    discharged: list[int]
    prior_match: list[bool | None]
    expect_match: list[bool]
    searching: bool = False
    vref: str = "{vdd-vdd/33}"
    ref: str = "{vdd-vdd/33}"
    hold_ch: bool = True


def latch_state(prefix: str, stored: int) -> list[str]:
    """QA and QB of a cell for its stored value (0, 1, 2 for X, 3 for QA = QB = 1)."""
    qa, qb = (1, 1) if stored == 3 else LATCH[stored]
    return [f"v({prefix}.qa)={level(qa)}", f"v({prefix}.qb)={level(qb)}"]


def initial(pins: Pins, state: State) -> list[str]:
    # Every MG, the replica's MGR among them, is left to the operating point, which charges it through a mismatching
    # cell as a long precharge does.
    start = {line: pins.column(line)[0][1] for bit in range(BITS) for line in (f"sh{bit}", f"sl{bit}")}
    ch = pins.ch[0][1]
    en = pins.en[0][1]
    # The CH pin is held too: with the driver's output free, the operating point of the decision deck at tt fell
    # into gmin stepping and took about 11 minutes against under 5 with it held (ngspice runs of the deck to 2 ps).
    # The wake deck, from standby, leaves it free: held, its run at tt stopped 0.59 ns in with a time step too
    # small at the pin, and free it passed (scratch runs).
    ic = [f"v(ch)={level(ch)}"] if state.hold_ch else []
    ic += [f"v(xdut.ch_row)={level(ch)}", f"v(xdut.enb)={level(not en)}", f"v(xdut.vref)={state.vref}",
           f"v(xdut.se)={level(state.searching)}"]
    ic += [f"v(xdut.c{line})={level(value)}" for line, value in start.items()]
    for k in range(ROWS):
        prefix = row(k)
        # Only QA and QB of a row's cells are held: their inverters set QAB and QBB, and the key sets CO and NH. ngspice
        # spends time on every held node in each iteration of the operating point, and holding all six nodes of each
        # cell made it about 8.5 s an iteration against 2.9 (decision deck at tt, 1857 nodes held against 833).
        for bit, stored in enumerate(state.stored[k]):
            ic += latch_state(f"{prefix}.xc{bit}", stored)
        first = state.discharged[k]
        ic += [f"v({prefix}.ml{s})={level(s < first)}" for s in range(SEGMENTS)]
        ic += [f"v({prefix}.xl{s}.out)={level(s - 1 >= first)}" for s in range(1, SEGMENTS)]
        ic.append(f"v({prefix}.ref)={state.ref}")
        sa = f"{prefix}.xsa"
        prior = state.prior_match[k]
        if prior is None:
            latch = dict(outn=1, outp=1, x1=1, x2=1, sn=0, sp=0)
        elif prior:
            latch = dict(outn=0, outp=1, x1=0, x2=0, sn=1, sp=0)
        else:
            latch = dict(outn=1, outp=0, x1=1, x2=0, sn=0, sp=1)
        ic += [f"v({sa}.{node})={level(value)}" for node, value in latch.items()]
        expect = state.expect_match[k]
        ic += [f"v({sa}.q)={level(not expect)}", f"v({sa}.qb)={level(expect)}", f"v(match{k})={level(not expect)}"]

    # The replica's first cell holds 0, and the others are written while EN is low. Its CO is left to the operating
    # point, which takes it from SH0 as the macro ties it.
    ic += latch_ic("xdut.xrep.xc0", 0)
    replica_low = 0 if state.searching else SEGMENTS
    ic += [f"v(xdut.xrep.ml{s})={level(s < replica_low)}" for s in range(SEGMENTS)]
    ic += [f"v(xdut.xrep.xl{s}.out)={level(s - 1 >= replica_low)}" for s in range(1, SEGMENTS) if s != TAP]
    ic += [f"v(xdut.xrep.tap)={level(state.searching)}", f"v(xdut.xrep.xt.seb)={level(not state.searching)}"]
    return ic


def ch_driver() -> list[str]:
    n, p = CH_DRIVER
    return ["* the CH pin's driver, on a supply of its own so that the macro's energy leaves it out", "vdrv vdrv 0 {vdd}",
            f"xchn ch chb 0 0 sg13_hv_nmos w={n:g}u l=0.45u ng=1",
            f"xchp ch chb vdrv vdrv sg13_hv_pmos w={p:g}u l=0.45u ng=2"]


def header(title: str, pins: Pins, state: State) -> list[str]:
    lines = [title, ".lib cornerMOShv.lib mos_tt", f".include ../build/{MACRO}/{MACRO}.spice", ".param vdd=3.3", "",
             ".options klu", "", "vvdd vdd 0 {vdd}", f"vchb chb 0 {steps_pwl([(time, 1 - high) for time, high in pins.ch])}", f"ven en 0 {steps_pwl(pins.en)}"]
    for bit in range(BITS):
        for line in (f"sh{bit}", f"sl{bit}"):
            lines.append(f"v{line} {line} 0 {steps_pwl(pins.column(line))}")
    for k in range(ROWS):
        for name in (f"wla{k}", f"wlb{k}"):
            lines.append(f"v{name} {name} 0 {steps_pwl(pins.word_lines.get(name, [(0.0, 0)]))}")
    lines += ["", *ch_driver(), "", dut(), *(f"cmatch{k} match{k} 0 {MATCH_LOAD}" for k in range(ROWS)), ""]
    ic = initial(pins, state)
    for first in range(0, len(ic), 4):
        lines.append(".ic " + " ".join(ic[first:first + 4]))
    return lines


def control(stop: float, most: str = "0.1n") -> list[str]:
    # Printed every 20 ps with steps of at most 100 ps: on the decision deck at tt this moved the match margin
    # from 87.3 to 87.8 mV against steps of at most 20 ps, and took 3.9 minutes instead of 5.7.
    return [".control", "set num_threads=1", f"tran 20p {ns(stop)} 0 {most}", "let half = v(vdd)[0]/2", "set half = $&half",
            "let tenth = v(vdd)[0]/10", "set tenth = $&tenth", ""]


def sensing(after: float) -> str:
    return f"when v(xdut.se)=$tenth rise=1 td={ns(after)}"


def answers(expect: list[bool], at: float) -> list[str]:
    lines = [f"meas tran answer{k} find v(match{k}) at={ns(at)}" for k in range(ROWS)]
    terms = [f"(answer{k} {'lt' if match else 'gt'} $half)" for k, match in enumerate(expect)]
    return lines + ["let wrong_outputs = " + " + ".join(terms)]


def smallest(name: str, values: list[str]) -> list[str]:
    return [f"let {name} = {values[0]}", *(f"let {name} = min({name}, {value})" for value in values[1:])]


def greatest(name: str, values: list[str]) -> list[str]:
    return [f"let {name} = {values[0]}", *(f"let {name} = max({name}, {value})" for value in values[1:])]


def one_miss(bit: int) -> list[int]:
    """A word that mismatches a key of all ones in bit alone, with X in every third bit elsewhere."""
    return [0 if b == bit else (2 if b % 3 == 2 else 1) for b in range(BITS)]


def search() -> str:
    """Search delay from the CH pin to MATCH, first after a long precharge and then after a search and the minimum
    CH-low time, with the trends of the paper and the stages of the path."""
    stored = [one_miss(0), [0, 0] + [1] * (BITS - 2), [0] * BITS, one_miss(BITS - 1), [1] * BITS]
    stored += [one_miss(k % SEGMENT) for k in range(5, ROWS - 1)] + [one_miss(0)]
    first_key = [1] * BITS
    second_key = [1, 0] + [1] * (BITS - 2)
    first = [not mismatches(s, first_key) for s in stored]
    second = [not mismatches(s, second_key) for s in stored]
    key_time = 0.4
    rise = key_time + SETUP
    fall = rise + EVALUATION
    rise2 = fall + CH_LOW_MIN
    stop = rise2 + EVALUATION
    pins = Pins(ch=[(0.0, 0), (rise, 1), (fall, 0), (rise2, 1)],
                keys=[(0.0, [1] + [2] * (BITS - 1)), (key_time, first_key), (rise2 - SETUP, second_key)])
    state = State(stored, [SEGMENTS] * ROWS, [None] * ROWS, first)
    misses2 = [k for k in range(ROWS) if first[k] and not second[k]]
    matches2 = [k for k in range(ROWS) if second[k] and not first[k]]
    lines = header(f"search, search delay of {MACRO} from the CH pin to MATCH; generated by benches/array_decks.py", pins, state)
    lines += ["", "* The run starts in a long precharge, every segment full, with the previous key 1 in bit 0 and the global",
              "* mask elsewhere, so that MG of rows 0 and 15, which mismatch in bit 0, and the replica's MGR stand at their",
              "* operating point. The rest of the first key (all ones) is set 1 ns before CH rises. Row 1 mismatches in",
              "* bits 0 and 1, row 2 in every bit, row 3 in bit 15, and row 4 matches, its MATCH rising from low. The",
              "* other rows mismatch in one bit of their first segment. CH then stays low for the minimum time, and the",
              "* second key (bit 1 at 0) is set 1 ns before CH rises again: row 4 now mismatches in bit 1, and rows",
              f"* {', '.join(map(str, matches2))} match.",
              "", *control(stop), "* a figure that is never reached reads 1 us"]
    trig = crossing("ch", "rise", rise - 0.1)
    trig2 = crossing("ch", "rise", rise2 - 0.1)
    for k in (0, ROWS - 1):
        lines += [f"let delay{k} = 1e-6", f"meas tran delay{k} trig {trig} targ {crossing(f'match{k}', 'fall', rise)}"]
    for k in misses2:
        lines += [f"let again{k} = 1e-6", f"meas tran again{k} trig {trig2} targ {crossing(f'match{k}', 'fall', rise2)}"]
    lines += ["let delay_match = 1e-6", f"meas tran delay_match trig {trig} targ {crossing('match4', 'rise', rise)}"]
    for k in matches2:
        lines += [f"let again_match{k} = 1e-6",
                  f"meas tran again_match{k} trig {trig2} targ {crossing(f'match{k}', 'rise', rise2)}"]
    lines += ["let delay_first_ns = max(delay0, delay15)*1e9", *greatest("delay_second", [f"again{k}" for k in misses2]),
              "let delay_second_ns = delay_second*1e9", "let delay_ns = max(delay_first_ns, delay_second_ns)",
              *greatest("delay_match_both", ["delay_match"] + [f"again_match{k}" for k in matches2]),
              "let delay_match_ns = delay_match_both*1e9"]
    lines += [f"meas tran answer{k} find v(match{k}) at={ns(fall - 0.1)}" for k in range(ROWS)]
    lines += [f"meas tran second{k} find v(match{k}) at={ns(stop - 0.1)}" for k in range(ROWS)]
    lines += ["let wrong_outputs = " + " + ".join(
        [f"(answer{k} {'lt' if match else 'gt'} $half)" for k, match in enumerate(first)]
        + [f"(second{k} {'lt' if match else 'gt'} $half)" for k, match in enumerate(second)]), "",
              "* the paper's trends, CH to the 50% fall of the last segment, in the first search"]
    for k, trend in ((0, "1miss"), (1, "2miss"), (2, "allmiss"), (3, "seg4")):
        lines += [f"meas tran seg_{trend} trig {trig} targ {crossing(f'{row(k)}.{LAST}', 'fall', rise)}",
                  f"let delay_{trend}_ns = seg_{trend}*1e9"]
    w = row(0)
    stages = [("ch_buffer", "ch", "rise", "xdut.ch_row", "rise"), ("first_segment", "xdut.ch_row", "rise", f"{w}.xl1.out", "rise")]
    stages += [(f"link{s}", f"{w}.xl{s - 1}.out", "rise", f"{w}.xl{s}.out", "rise") for s in range(2, SEGMENTS)]
    stages += [(f"link{SEGMENTS}", f"{w}.xl{SEGMENTS - 1}.out", "rise", f"{w}.{LAST}", "fall"),
               ("replica_lag", f"{w}.xl{TAP}.out", "rise", "xdut.xrep.tap", "rise"),
               ("se_buffer", "xdut.xrep.tap", "rise", "xdut.xrep.xt.seb", "fall"),
               ("se_drive", "xdut.xrep.xt.seb", "fall", "xdut.se", "rise"),
               ("comparator", "xdut.se", "rise", f"{w}.xsa.qb", "rise"),
               ("match_driver", f"{w}.xsa.qb", "rise", "match0", "fall"),
               ("key_drive", "sh1", "rise", "xdut.csh1", "rise")]
    lines += ["", "* the stages of the first search's path, through row 0"]
    for name, start, edge, end, edge_end in stages:
        after = key_time - 0.1 if name == "key_drive" else rise - 0.1
        lines += [f"meas tran {name} trig {crossing(start, edge, after)} targ {crossing(end, edge_end, after)}",
                  f"let {name}_ps = {name}*1e12"]
    lines += ["", "* the driven CH pin's rise, and the replica's MGR and its SE path as each search starts",
              "let top = v(vdd)[0]*0.9", "set top = $&top",
              f"meas tran ch_rise trig v(ch) val=$tenth rise=1 td={ns(rise - 0.1)} targ v(ch) val=$top rise=1 td={ns(rise - 0.1)}",
              "let ch_rise_ps = ch_rise*1e12"]
    for n, edge in ((1, rise), (2, rise2)):
        lines += [f"meas tran mgr{n} find v(xdut.mgr) when v(xdut.ch_row)=$tenth rise=1 td={ns(edge - 0.1)}",
                  f"let mgr{n}_v = mgr{n}",
                  f"meas tran se_time{n} trig {crossing('ch', 'rise', edge - 0.1)} targ v(xdut.se) val=$tenth rise=1 td={ns(edge - 0.1)}",
                  f"let se{n}_ps = se_time{n}*1e12"]
    lines += ["", "* row 0's line below its REF as SE starts to rise, its key bit held through a long precharge and then",
              "* through a search and the minimum CH-low time"]
    for n, edge in ((1, rise), (2, rise2)):
        lines += [f"meas tran ml_at_se{n} find v({w}.{LAST}) {sensing(edge)}", f"meas tran ref_at_se{n} find v({w}.ref) {sensing(edge)}"]
    lines += ["let miss_margin_mv = (ref_at_se1 - ml_at_se1)*1000", "let held_margin_mv = (ref_at_se2 - ml_at_se2)*1000",
              "print delay_ns delay_first_ns delay_second_ns delay_match_ns wrong_outputs miss_margin_mv held_margin_mv",
              "print delay_1miss_ns delay_2miss_ns delay_allmiss_ns delay_seg4_ns",
              "print " + " ".join(f"{name}_ps" for name, *_ in stages),
              "print ch_rise_ps mgr1_v mgr2_v se1_ps se2_ps", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def decision() -> str:
    """Every row's answer from the precharge after a mismatching search, CH low for the minimum time, VREF from
    its generator: a third of the rows match after a mismatch (their segments start discharged), a third mismatch
    in bit 0 with the key changed in precharge, and a third mismatch in bit 1 with the key held."""
    prior, key = [1] + [0] * (BITS - 1), [0] * BITS
    kinds = [k % 3 for k in range(ROWS)]
    patterns = {0: [0] * BITS, 1: [1] + [0] * (BITS - 1), 2: [0, 1] + [0] * (BITS - 2)}
    stored = [patterns[kind] for kind in kinds]
    first = SETUP
    fall = first + EVALUATION
    rise = fall + CH_LOW_MIN
    key_time = rise - SETUP
    stop = rise + EVALUATION
    expect = [not mismatches(s, key) for s in stored]
    before = [not mismatches(s, prior) for s in stored]
    pins = Pins(ch=[(0.0, 0), (first, 1), (fall, 0), (rise, 1)], keys=[(0.0, prior), (key_time, key)])
    state = State(stored, [SEGMENTS] * ROWS, [None] * ROWS, [not match for match in before])
    lines = header(f"decision, every row's answer from the precharge after a mismatching search, VREF from its generator; "
                   "generated by benches/array_decks.py", pins, state)
    lines += ["", "* The run starts in precharge with key P (1 in bit 0, else 0) set, and searches it, so that the segments,",
              "* REF, VREF and every comparator enter the next precharge as a search leaves them. CH then stays low for",
              "* exactly the minimum time, and key K (all zeros) is set 1 ns before CH rises again. Rows 0, 3, 6 and so",
              "* on store all zeros: they mismatch P, so their segments are discharged, and match K. Rows 1, 4, 7 and",
              "* so on match P and mismatch K in bit 0, whose key changes in precharge. Rows 2, 5, 8 and so on mismatch",
              "* K in bit 1, whose key is held from P.",
              "",
              "* Newton gets 1000 iterations at the operating point instead of 100. In one mismatch draw of the",
              "* extracted macro (tt sample 7) it does not converge in 100, and the gmin stepping that follows",
              "* did not finish within the bench's hour.",
              ".options itl1=1000",
              "", *control(stop), "let step = v(vdd)[0]/33", *answers(expect, stop - 0.1)]
    lines += [f"meas tran prior{k} find v(match{k}) at={ns(fall - 0.1)}" for k in range(ROWS)]
    lines += ["let prior_wrong = " + " + ".join(f"(prior{k} {'lt' if match else 'gt'} $half)" for k, match in enumerate(before)),
              "", "* levels as SE starts to turn the tails on", f"meas tran tse {sensing(rise)}"]
    groups = {0: [], 1: [], 2: []}
    for k, kind in enumerate(kinds):
        lines += [f"meas tran ml{k} find v({row(k)}.{LAST}) {sensing(rise)}", f"meas tran ref{k} find v({row(k)}.ref) {sensing(rise)}"]
        groups[kind].append(f"(ml{k} - ref{k})" if kind == 0 else f"(ref{k} - ml{k})")
    lines += smallest("match_margin", groups[0]) + smallest("miss_margin", groups[1]) + smallest("held_margin", groups[2])
    lines += ["let match_margin_mv = match_margin*1000", "let miss_margin_mv = miss_margin*1000",
              "let held_margin_mv = held_margin*1000", "let miss_steps = min(miss_margin, held_margin)/step",
              "let margin_mv = min(match_margin_mv, miss_margin_mv)", "",
              "* what the precharge left as CH rises, on row 0's last segment and REF, and VREF's step",
              f"meas tran ml_rise find v({row(0)}.{LAST}) when v(ch)=$half rise=2",
              f"meas tran ref_rise find v({row(0)}.ref) when v(ch)=$half rise=2",
              "meas tran vref_rise find v(xdut.vref) when v(ch)=$half rise=2",
              "let residue_mv = max((v(vdd)[0] - ml_rise)*1000, (vref_rise - ref_rise)*1000)",
              "let vref_step_mv = (v(vdd)[0] - vref_rise)*1000",
              "print wrong_outputs prior_wrong margin_mv match_margin_mv miss_margin_mv held_margin_mv miss_steps",
              "print residue_mv vref_step_mv", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def energy(changed: int = BITS // 2) -> str:
    """One search of the whole macro, every row mismatching in one bit of its first segment, with changed key bits
    flipped in the precharge before it, from one CH rising edge to the next."""
    same = BITS - changed
    key_a, key_b = [1] * same + [0] * changed, [1] * BITS
    stored = []
    for k in range(ROWS):
        miss = k % SEGMENT
        stored.append([0 if b == miss else (2 if b >= same else 1) for b in range(BITS)])
    first = SETUP
    fall1 = first + EVALUATION
    rise2 = fall1 + CH_LOW_MIN
    fall2 = rise2 + EVALUATION
    rise3 = fall2 + CH_LOW_MIN
    pins = Pins(ch=[(0.0, 0), (first, 1), (fall1, 0), (rise2, 1), (fall2, 0), (rise3, 1)],
                keys=[(0.0, key_a), (rise2 - SETUP, key_b), (rise3 - SETUP, key_a)])
    expect = [False] * ROWS
    before = [not mismatches(s, key_a) for s in stored]
    state = State(stored, [SEGMENTS] * ROWS, [None] * ROWS, [not match for match in before])
    lines = header(f"energy, one search of {MACRO} with {changed} of the {BITS} key bits changed, every row mismatching "
                   "in one bit of its first segment, from one CH rising edge to the next; generated by benches/array_decks.py",
                   pins, state)
    lines += ["", f"* Key A, which has its upper {changed} bits at 0, is searched from precharge, then key B (all ones), then",
              "* A again. Every row holds X where the keys differ and mismatches B in one bit of its first segment. The",
              "* window runs from CH rising for B to CH rising for A, so it holds one search and the precharge that",
              "* restores every segment, and the whole macro's supply is integrated over it.",
              "", *control(rise3 + 0.2), *answers(expect, fall2 - 0.1),
              "meas tran start when v(ch)=$half rise=2", "meas tran stop when v(ch)=$half rise=3",
              "set start = $&start", "set stop = $&stop", "let psupply = -v(vdd)*i(vvdd)",
              "meas tran esupply integ psupply from=$start to=$stop",
              "let energy_fj = esupply*1e15", f"let fj_per_bit = energy_fj/{ROWS * BITS}",
              "print wrong_outputs fj_per_bit energy_fj", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


WRITTEN = [0, 1, 2, 1, 0, 2, 0, 1, 1, 0, 2, 0, 1, 2, 1, 0]


def write() -> str:
    """Two rows written from QA = QB = 1 with CH low, the far row first, each in two word-line pulses."""
    far, near = ROWS - 1, 0
    others = [[(k + b) % 3 for b in range(BITS)] for k in range(ROWS)]
    stored = [[3] * BITS if k in (far, near) else others[k] for k in range(ROWS)]

    def data(pulse: int, bit: int) -> tuple[int, int]:
        value = WRITTEN[bit]
        if value == 2:
            return (0, 1) if pulse == 1 else (1, 0)
        return (1, 0) if value == 1 else (0, 1)

    pulses = []
    t = 0.2
    for k in (far, near):
        for pulse in (1, 2):
            pulses.append((k, pulse, t, t + DATA_LEAD))
            t = round(t + DATA_LEAD + PULSE + DATA_LEAD, 4)
    stop = t + 0.3
    columns = {}
    for bit in range(BITS):
        sh, sl = [(0.0, 0)], [(0.0, 1)]
        for _, pulse, start, _ in pulses:
            high, low = data(pulse, bit)
            sh.append((start, high))
            sl.append((start, low))
        columns[f"sh{bit}"], columns[f"sl{bit}"] = sh, sl
    word_lines = {}
    for k, pulse, _, edge in pulses:
        for name in ((f"wla{k}", f"wlb{k}") if pulse == 1 else (f"wlb{k}",)):
            word_lines.setdefault(name, [(0.0, 0)]).extend([(edge, 1), (edge + PULSE, 0)])
    pins = Pins(ch=[(0.0, 0)], columns=columns, word_lines=word_lines)
    state = State(stored, [SEGMENTS] * ROWS, [None] * ROWS, [True] * ROWS)
    lines = header(f"write, rows {far} and {near} of {MACRO} written from QA = QB = 1 while CH is low; generated by "
                   "benches/array_decks.py", pins, state)
    lines += ["", f"* Row {far}, at the far end of the column lines, is written first and row {near} next, each with",
              "* WLA and WLB together and then WLB alone, as for a word that holds X. The data are set 0.3 ns before a",
              "* word line rises and held 0.3 ns after it falls.",
              "", *control(stop), "let vdd_v = v(vdd)[0]", "let band = vdd_v/10", "let settle_ns = 0", "let wrong = 0",
              "let disturbed = 0"]
    for n, (k, pulse, _, edge) in enumerate(pulses):
        window = f"(time ge {edge}e-9)*(time le {edge + PULSE}e-9)"
        lines.append(f"* pulse {n + 1}: row {k}, {'WLA and WLB' if pulse == 1 else 'WLB'}")
        for bit in range(BITS):
            value = WRITTEN[bit]
            qa = int(value == 1)
            qb = int(value == 0 or (value == 2 and pulse == 1))
            cell = f"{row(k)}.xc{bit}"
            aims = ((f"{cell}.qa", qa), (f"{cell}.qab", 1 - qa), (f"{cell}.qb", qb), (f"{cell}.qbb", 1 - qb))
            outside = " + ".join(f"(abs(v({node}) - {aim}*vdd_v) gt band)" for node, aim in aims)
            lines += [f"let late = vecmax(time*((({outside}) gt 0)*{window}))",
                      f"let settle_ns = max(settle_ns, (late - {edge}e-9)*1e9)"]
            if n in (1, 3):
                lines.append(f"let wrong = wrong + ({outside} gt 0)[length(time) - 1]")
    lines.append("* the other rows keep what they hold while the data mismatch them")
    for k in range(1, ROWS - 1, 3):
        for bit in range(BITS):
            value = others[k][bit]
            qa, qb = LATCH[value]
            cell = f"{row(k)}.xc{bit}"
            lines.append(f"let disturbed = disturbed + (vecmax((abs(v({cell}.qa) - {qa}*vdd_v) gt band)"
                         f" + (abs(v({cell}.qb) - {qb}*vdd_v) gt band)) gt 0)")
    lines += ["print settle_ns wrong disturbed", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def standby() -> str:
    """Supply current with EN, CH, SH, SL and every word line low, the array holding X as initialisation leaves it."""
    stored = [[2] * BITS for _ in range(ROWS)]
    pins = Pins(ch=[(0.0, 0)], en=[(0.0, 0)], keys=[(0.0, [2] * BITS)])
    state = State(stored, [SEGMENTS] * ROWS, [None] * ROWS, [True] * ROWS, vref="0", ref="0")
    lines = header(f"standby, supply current of {MACRO} in standby; generated by benches/array_decks.py", pins, state)
    lines += ["", "* Standby is EN, CH, SH, SL and every word line low. The latches hold X, as initialisation leaves",
              "* them, and the replica its 0. The reference cells' latches have no names in the extracted netlist, so",
              "* the operating point leaves them at their trip point, where each draws some uA. We let them fall to a",
              f"* side for {STANDBY - 2:g} ns and average the supply current over the last 2 ns.",
              "", ".control", "set num_threads=1", f"tran 50p {STANDBY:g}n 0 0.1n",
              f"meas tran supply avg i(vvdd) from={STANDBY - 2:g}n to={STANDBY:g}n", "let leakage_na = -supply*1e9",
              f"meas tran vref_end find v(xdut.vref) at={STANDBY:g}n", "let vref_mv = vref_end*1000",
              "print leakage_na vref_mv", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def wake() -> str:
    """The first search after standby: VREF discharged, EN rises, CH rises the wake-up time later."""
    key = [1] * BITS
    stored = [[1] * BITS if k % 2 == 0 else one_miss(k % SEGMENT) for k in range(ROWS)]
    expect = [k % 2 == 0 for k in range(ROWS)]
    en_time = 0.2
    rise = en_time + WAKE
    stop = rise + 4.0
    pins = Pins(ch=[(0.0, 0), (rise, 1)], en=[(0.0, 0), (en_time, 1)],
                keys=[(0.0, [2] * BITS), (rise - SETUP, key)])
    state = State(stored, [SEGMENTS] * ROWS, [None] * ROWS, [not e for e in expect], vref="0", ref="0", hold_ch=False)
    lines = header(f"wake, the first search of {MACRO} {WAKE:g} ns after EN rises from standby; generated by "
                   "benches/array_decks.py", pins, state)
    lines += ["", "* The run starts in standby with VREF and every REF discharged and each hold latch set against the",
              f"* answer expected. EN rises at {en_time:g} ns and CH {WAKE:g} ns later, with the key (all ones) set 1 ns",
              "* before. Even rows match, and odd rows mismatch in one bit of their first segment.",
              "", *control(stop, "2n")[:-1], *answers(expect, stop - 0.1),
              f"meas tran vref_at_ch find v(xdut.vref) at={ns(rise)}",
              f"meas tran ref_at_ch find v({row(0)}.ref) at={ns(rise)}",
              "let vref_short_mv = (v(vdd)[0]*32/33 - vref_at_ch)*1000", "let ref_short_mv = (vref_at_ch - ref_at_ch)*1000",
              "print wrong_outputs vref_short_mv ref_short_mv", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"search.sp": search, "decision.sp": decision, "energy.sp": energy, "energy_none.sp": lambda: energy(0),
         "energy_all.sp": lambda: energy(BITS), "write.sp": write, "standby.sp": standby, "wake.sp": wake}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    for name, deck in DECKS.items():
        (out / name).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
