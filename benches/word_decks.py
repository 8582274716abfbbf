#!/usr/bin/env python3
"""Writes the word benches from one description of the search path's stimulus, so that every deck drives the word in the same way."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from ebecell.tcam import ReplicaWord, SegmentLink, TcamCell, TcamWord  # noqa: E402

BITS, SEGMENT = 16, 4
SEGMENTS = BITS // SEGMENT
ROWS = 16
LAST = f"ml{SEGMENTS - 1}"

# times in ns
EDGE = 0.05
SETUP = 1.0
FALL = 0.2
# CH low in the decision and energy decks, the datasheet's minimum. A discharged last segment is back within a
# tenth of the VREF step 4.7 ns after CH falls at ss_hot on the extracted word (word_decision.restore_ns), and
# the old sense amplifier then lifts ML3 and REF above their levels when SE falls late in precharge; at 5 ns they
# were still 0.49 V high when CH rose at ss_hot and the match margin went negative, at 6 ns it is 90 mV.
CH_LOW_MIN = 6.0
LENGTH = 0.45


def kit_devices(placement, nets=None) -> list[tuple[str, float, str, str, str, str]]:
    """(model, width, drain, gate, source, bulk) of every transistor of a placement, in the nets given for its ports."""
    nets = nets or {}
    found = []
    for device in placement.devices:
        if device.model:
            width = float(device.params["w"].rstrip("u"))
            found.append((device.model, width, *(nets.get(device.nets[t], device.nets[t]) for t in "dgsb")))
    return found


def link_devices(link: SegmentLink) -> list[tuple[str, float, str, str, str, str]]:
    return [(model, width, drain, gate, source, "VSS" if model.endswith("nmos") else "VDD")
            for _, model, width, drain, gate, source in link.devices()]


def gate_width(devices, net, model) -> float:
    return sum(width for kind, width, _, gate, *_ in devices if kind == model and gate == net)


def diffusion_width(devices, net, model) -> float:
    return sum(width * ((drain == net) + (source == net)) for kind, width, drain, _, source, _ in devices if kind == model)


NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
CELL = kit_devices(TcamCell().place())
FIRST, LINK = link_devices(SegmentLink(first=True)), link_devices(SegmentLink())
REFERENCE = link_devices(SegmentLink(reference=True))

# gates on CH in one row: the precharge device and footer of every link, and those of the reference segment
ROW_CH = FIRST + (SEGMENTS - 1) * LINK + REFERENCE
CH_PMOS_W, CH_NMOS_W = gate_width(ROW_CH, "CH", PMOS), gate_width(ROW_CH, "CH", NMOS)
# gates on SE in one word: the comparator's tail and its four reset PMOS
AMPLIFIER = TcamWord().comparator().transistors()
SE_NMOS_W = sum(t.finger_w * t.fingers for t in AMPLIFIER if t.gate == "SE" and t.model == NMOS)
SE_PMOS_W = sum(t.finger_w * t.fingers for t in AMPLIFIER if t.gate == "SE" and t.model == PMOS)
# the replica's link whose inverter output TAP starts SE
TAP = ReplicaWord().tap
# diffusions that each cell hangs on SH (SL has as many)
COLUMN_NMOS_W, COLUMN_PMOS_W = diffusion_width(CELL, "SH", NMOS), diffusion_width(CELL, "SH", PMOS)

STANDINS = """\
* Stand-ins of kit devices for the parts of the macro that are not built yet: a CH buffer of two inverters,
* and a plain buffer for each column line.
.subckt inv a y vdd vss wn=1u wp=2u ngn=1 ngp=1
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng={ngp}
.ends inv
.subckt column d line vdd vss
x1 d nb vdd vss inv wn=2u wp=4u ngn=1 ngp=2
x2 nb line vdd vss inv wn=4u wp=8u ngn=2 ngp=4
.ends column
"""


@dataclass
class Word:
    """One word of the bench: its instance name and what it stores (0, 1 or 2 for X)."""

    name: str
    stored: list[int]


@dataclass
class Stimulus:
    """What the pins do. Times are in ns from the start of the run.

    keys holds (time, key) with the key at time 0 first, and each later key set at its time (2 is a global mask).
    ch and replica hold (time, level) steps of the CH pin and of the replica's SH0, their level at 0 first.
    prior is the key of the search that ends as the deck starts, with CH high and SE up; None starts every word in
    precharge with its segments full."""

    keys: list[tuple[float, list[int]]]
    ch: list[tuple[float, int]]
    replica: list[tuple[float, int]]
    prior: list[int] | None = None

    def rises(self) -> list[float]:
        return [time for (time, level), (_, before) in zip(self.ch[1:], self.ch) if level and not before]

    def key_at(self, time: float) -> list[int]:
        return [key for start, key in self.keys if start <= time][-1]


def key_lines(key: list[int]) -> dict[str, int]:
    """Levels of SH and SL for a searched key."""
    lines = {}
    for bit, value in enumerate(key):
        lines[f"sh{bit}"], lines[f"sl{bit}"] = int(value == 1), int(value == 0)
    return lines


def mismatches(stored: list[int], key: list[int]) -> list[int]:
    return [bit for bit, (s, k) in enumerate(zip(stored, key)) if s != 2 and k != 2 and s != k]


def ns(time: float) -> str:
    return f"{round(time, 4):g}n"


def level(bit: int) -> str:
    return "{vdd}" if bit else "0"


def pwl(steps: list[tuple[float, int]]) -> str:
    points = [f"0 {level(steps[0][1])}"]
    for (time, new), (_, old) in zip(steps[1:], steps):
        points += [f"{ns(time)} {level(old)}", f"{ns(time + EDGE)} {level(new)}"]
    return "pwl(" + " ".join(points) + ")"


# QA and QB of a cell for each stored value, 2 being X
LATCH = {0: (0, 1), 1: (1, 0), 2: (0, 0)}


def latch_ic(prefix: str, stored: int) -> list[str]:
    """The four latch nodes for the stored value."""
    qa, qb = LATCH[stored]
    return [f"v({prefix}.qa)={level(qa)}", f"v({prefix}.qab)={level(1 - qa)}", f"v({prefix}.qb)={level(qb)}",
            f"v({prefix}.qbb)={level(1 - qb)}"]


def cell_ic(prefix: str, stored: int, sh: int, sl: int) -> list[str]:
    """Latch nodes for the stored value, and CO and the hold stack's middle node for the lines."""
    co = {0: sh, 1: sl, 2: 0}[stored]
    return latch_ic(prefix, stored) + [f"v({prefix}.co)={level(co)}", f"v({prefix}.nh)={level(co if stored == 0 else 0)}"]


def link_out(prefix: str, k: int) -> str:
    """The inverter output of link k. The replica's tap link drives TAP, a net of the row, from which SE is made."""
    return f"{prefix}.tap" if prefix == "xrep" and k == TAP else f"{prefix}.xl{k}.out"


def segments_ic(prefix: str, first_low: int) -> list[str]:
    """Segment lines and link outputs, with every segment from first_low on discharged."""
    ic = [f"v({prefix}.ml{k})={level(k < first_low)}" for k in range(SEGMENTS)]
    return ic + [f"v({link_out(prefix, k)})={level(k - 1 >= first_low)}" for k in range(1, SEGMENTS)]


def amplifier_ic(word: Word, prior_result: bool | None, expect_match: bool) -> list[str]:
    """The comparator as the previous search left it with SE high (prior_result is its answer), or reset for None,
    and the hold latch set against the answer expected next."""
    sa = f"x{word.name}.xsa"
    if prior_result is None:
        latch = dict(outn=1, outp=1, x1=1, x2=1, sn=0, sp=0)
    elif prior_result:
        latch = dict(outn=0, outp=1, x1=0, x2=0, sn=1, sp=0)
    else:
        latch = dict(outn=1, outp=0, x1=1, x2=0, sn=0, sp=1)
    ic = [f"v({sa}.{node})={level(value)}" for node, value in latch.items()]
    return ic + [f"v({sa}.q)={level(not expect_match)}", f"v({sa}.qb)={level(expect_match)}",
                 f"v({word.name}_match)={level(not expect_match)}"]


def header(title: str, words: list[Word], stimulus: Stimulus) -> list[str]:
    """Supplies, CH buffer, column drivers, words, replica and the initial state."""
    lines = [title, ".lib cornerMOShv.lib mos_tt", ".include ../build/tcam_word16/tcam_word16.spice",
             ".include ../build/tcam_replica16/tcam_replica16.spice", ".param vdd=3.3", ""]
    # KLU gave the default solver's figures to every printed digit in a timed comparison, in about 80% of the time
    lines += [".options klu", "", STANDINS]
    other = ROWS - len(words)
    lines += [
        "* supplies: the words, the column drivers, and the CH buffer with the replica and the loads",
        "vword vddw 0 {vdd}", "vcolumn vddc 0 {vdd}", "vcontrol vdd 0 {vdd}",
        "* VREF by hand, one step of VDD/33 below VDD as the generator divides it",
        "vvref vref 0 {vdd-vdd/33}", "",
        "* CH pin to the words and the replica through the CH buffer",
        f"vchin chin 0 {pwl(stimulus.ch)}",
        "xbuf1 chin chb vdd 0 inv wn=4u wp=8u", "xbuf2 chb ch vdd 0 inv wn=24u wp=48u",
        f"* the other {other} rows: gates on CH and SE, and diffusions on every column line",
        f"xchloadp vdd ch vdd vdd sg13_hv_pmos w={round(other * CH_PMOS_W, 2)}u l={LENGTH}u ng={other}",
        f"xchloadn 0 ch 0 0 sg13_hv_nmos w={round(other * CH_NMOS_W, 2)}u l={LENGTH}u ng={other}",
        f"xseloadn 0 se 0 0 sg13_hv_nmos w={round(other * SE_NMOS_W, 2)}u l={LENGTH}u ng={other}",
        f"xseloadp vdd se vdd vdd sg13_hv_pmos w={round(other * SE_PMOS_W, 2)}u l={LENGTH}u ng={other}",
        "",
    ]

    # column drivers, each line tied where its level never changes
    changes = [key_lines(key) for _, key in stimulus.keys]
    for bit in range(BITS):
        for line in (f"sh{bit}", f"sl{bit}"):
            steps = [(time, levels[line]) for (time, _), levels in zip(stimulus.keys, changes)]
            steps = [step for k, step in enumerate(steps) if k == 0 or step[1] != steps[k - 1][1]]
            if len(steps) == 1:
                lines.append(f"xd{line} {'vddc' if steps[0][1] else '0'} {line} vddc 0 column")
            else:
                lines += [f"vd{line} d{line} 0 {pwl(steps)}", f"xd{line} d{line} {line} vddc 0 column"]
            lines += [f"xl{line} {line} 0 0 0 sg13_hv_nmos w={round(other * COLUMN_NMOS_W, 2)}u l={LENGTH}u ng={other}",
                      f"xp{line} {line} vddc vddc vddc sg13_hv_pmos w={round(other * COLUMN_PMOS_W, 2)}u l={LENGTH}u ng={other}"]
    lines.append("* the replica searches SH0 over a stored 0, and its other columns are held low")
    if len(stimulus.replica) == 1:
        lines.append(f"xdrsh {'vddc' if stimulus.replica[0][1] else '0'} rsh vddc 0 column")
    else:
        lines += [f"vdrsh drsh 0 {pwl(stimulus.replica)}", "xdrsh drsh rsh vddc 0 column"]
    lines.append("")
    columns = " ".join(f"sh{bit} sl{bit}" for bit in range(BITS))
    for word in words:
        lines.append(f"x{word.name} {columns} 0 0 ch {word.name}_mg se vref {word.name}_match vddw 0 tcam_word16")
    replica_columns = "rsh 0 " + " ".join("0 0" for _ in range(BITS - 1))
    lines += [f"xrep {replica_columns} 0 0 ch rep_mg se vdd 0 tcam_replica16", ""]

    # initial state
    after = stimulus.prior is not None
    start = key_lines(stimulus.keys[0][1])
    expected = stimulus.key_at(stimulus.rises()[0])
    ic = []
    for word in words:
        for bit, stored in enumerate(word.stored):
            ic += cell_ic(f"x{word.name}.xc{bit}", stored, start[f"sh{bit}"], start[f"sl{bit}"])
        missed = mismatches(word.stored, stimulus.prior) if after else []
        ic += segments_ic(f"x{word.name}", min(missed) // SEGMENT if missed else SEGMENTS)
        ic.append(f"v({word.name}_mg)=0")
        # after a search REF is left below VREF by the comparator's kick
        ic.append(f"v(x{word.name}.ref)={'{vdd-vdd/33-0.3}' if after else '{vdd-vdd/33}'}")
        ic += amplifier_ic(word, (not missed) if after else None, not mismatches(word.stored, expected))
    replica_start = stimulus.replica[0][1]
    for bit in range(BITS):
        ic += cell_ic(f"xrep.xc{bit}", 0 if bit == 0 else 2, replica_start if bit == 0 else 0, 0)
    ic += segments_ic("xrep", 0 if after else SEGMENTS)
    ic += ["v(rep_mg)=0", f"v(xrep.xt.seb)={level(not after)}", f"v(se)={level(after)}"]
    lines += ["* The initial state holds every latch, line and floating node, and the operating point with these",
              "* nodes held fills in the rest. We do not start with uic, because the kit's PSP devices then begin with",
              "* no gate charge and every gate node jumps in the first step (ML0 read 0.77 V against 3.3 V)."]
    for first in range(0, len(ic), 4):
        lines.append(".ic " + " ".join(ic[first:first + 4]))
    return lines


def crossing(node: str, edge: str, after: float) -> str:
    return f"v({node}) val=$half {edge}=1 td={ns(after)}"


def when(node: str, edge: str, after: float) -> str:
    return f"when v({node})=$half {edge}=1 td={ns(after)}"


def sensing(after: float) -> str:
    """SE at a tenth of the supply, below the tail's threshold at every corner, before the inputs give up charge."""
    return f"when v(se)=$tenth rise=1 td={ns(after)}"


def stage_measures(word: str, after: float, chain: bool = False) -> tuple[list[str], list[str]]:
    """Stages of the search path from the CH pin to MATCH, or to the last segment for chain, each from the 50%
    point of the one before."""
    steps = [("ch_buffer", "chin", "rise", "ch", "rise"),
             ("first_segment", "ch", "rise", f"x{word}.xl1.out", "rise")]
    steps += [(f"link{k}", f"x{word}.xl{k - 1}.out", "rise", f"x{word}.xl{k}.out", "rise") for k in range(2, SEGMENTS)]
    steps += [(f"link{SEGMENTS}", f"x{word}.xl{SEGMENTS - 1}.out", "rise", f"x{word}.{LAST}", "fall"),
              ("replica_lag", f"x{word}.xl{TAP}.out", "rise", link_out("xrep", TAP), "rise"),
              ("se_buffer", link_out("xrep", TAP), "rise", "xrep.xt.seb", "fall"),
              ("se_drive", "xrep.xt.seb", "fall", "se", "rise"),
              ("comparator", "se", "rise", f"x{word}.xsa.qb", "rise"),
              ("match_driver", f"x{word}.xsa.qb", "rise", f"{word}_match", "fall")]
    if chain:
        steps = steps[:SEGMENTS + 1]
    lines = [f"meas tran {name} trig {crossing(start, rise, after)} targ {crossing(stop, fall, after)}"
             for name, start, rise, stop, fall in steps]
    lines += [f"let {name}_ps = {name}*1e12" for name, *_ in steps]
    return lines, [f"{name}_ps" for name, *_ in steps]


def part_nets(word: str, bit: int, replica: bool) -> dict[str, tuple[list, dict[str, str]]]:
    """The devices of the word's cell at bit and of each link, with the vector of every net they touch."""
    prefix = "xrep" if replica else f"x{word}"
    mg, supply = ("v(rep_mg)", "v(vdd)") if replica else (f"v({word}_mg)", "v(vddw)")
    common = {"VSS": "0", "WLA": "0", "WLB": "0", "VDD": supply, "MG": mg, "CH": "v(ch)"}
    if replica:
        lines = {"SH": "v(rsh)" if bit == 0 else "0", "SL": "0"}
    else:
        lines = {"SH": f"v(sh{bit})", "SL": f"v(sl{bit})"}
    cell = f"{prefix}.xc{bit}"
    inner = {net: f"v({cell}.{net.lower()})" for net in ("QA", "QAB", "QB", "QBB", "CO", "NH")}
    parts = {"cell": (CELL, {**common, **lines, **inner, "ML": f"v({prefix}.ml{bit // SEGMENT})"})}
    for k in range(SEGMENTS):
        nets = {**common, "ML": f"v({prefix}.ml{k})"}
        if k:
            nets.update(MLP=f"v({prefix}.ml{k - 1})", OUT=f"v({link_out(prefix, k)})")
        parts[f"link{k}"] = (FIRST if k == 0 else LINK, nets)
    return parts


def voltage_pairs(word: str, bit: int, replica: bool = False) -> dict[str, dict[str, tuple[str, str]]]:
    """Every pair of terminals of each device, by part and by the pair of nets, as two vectors."""
    found = {}
    for part, (devices, vectors) in part_nets(word, bit, replica).items():
        pairs, seen = {}, set()
        for _, _, *nets in devices:
            for a in range(4):
                for b in range(a + 1, 4):
                    first, second = sorted("VSS" if net in ("WLA", "WLB") else net for net in (nets[a], nets[b]))
                    ends = tuple(sorted((vectors[first], vectors[second])))
                    if ends[0] != ends[1] and ends != ("0", "0") and ends not in seen:
                        seen.add(ends)
                        pairs[f"{first}_{second}".lower()] = ends
        found[part] = dict(sorted(pairs.items()))
    return found


# the pairs that the review names, each the largest over the parts that have it
NAMED = {"cell": ["co_sh", "co_sl", "co_qab", "co_qbb", "co_vss", "co_mg"], "link": ["mg_ml", "mg_out", "ml_out"]}


def largest(name: str, values: list[str]) -> list[str]:
    return [f"let {name} = {values[0]}", *(f"let {name} = max({name}, {value})" for value in values[1:])]


def voltage_measures(word: str, bit: int, replica: bool = False) -> list[str]:
    """The largest voltage between two terminals of any device of the word's cell at bit and of its links, as
    device_v, with the cell's and the links' largest and the pairs that the review names."""
    tag = "rep" if replica else ""
    lines, groups, named = [], {"cell": [], "link": []}, {}
    for part, pairs in voltage_pairs(word, bit, replica).items():
        group = "cell" if part == "cell" else "link"
        for pair, (first, second) in pairs.items():
            name = f"dv{tag}_{part}_{pair}"
            lines.append(f"let {name} = vecmax(abs({first}-{second}))")
            groups[group].append(name)
            if pair in NAMED[group]:
                named.setdefault(pair, []).append(name)
    for group, names in groups.items():
        lines += largest(f"{group}{tag}_v", names)
    lines += largest(f"device{tag}_v", [f"cell{tag}_v", f"link{tag}_v"])
    printed = [f"device{tag}_v", f"cell{tag}_v", f"link{tag}_v"]
    for pair in NAMED["cell"] + NAMED["link"]:
        if pair in named:
            lines += largest(f"{pair}{tag}_v", named[pair])
            printed.append(f"{pair}{tag}_v")
    return lines + ["print " + " ".join(printed)]


def control(stop: float) -> list[str]:
    return [".control", "set num_threads=1", f"tran 20p {ns(stop)}", "let half = v(vdd)[0]/2", "set half = $&half",
            "let tenth = v(vdd)[0]/10", "set tenth = $&tenth", ""]


def word_delay() -> str:
    words = [Word("w1", [0] + [1] * (BITS - 1)), Word("w2", [0, 0] + [1] * (BITS - 2)),
             Word("wall", [0] * BITS), Word("wlast", [1] * (BITS - 1) + [0]), Word("wm", [1] * BITS)]
    missing = words[:-1]
    probe_end = 0.3
    key_time = probe_end + 0.1
    rise = key_time + SETUP
    stop = rise + 8.0
    stimulus = Stimulus(keys=[(0.0, [2] * BITS), (key_time, [1] * BITS)], ch=[(0.0, 0), (rise, 1)],
                        replica=[(0.0, 0), (key_time, 1)])
    lines = header("word_delay, search delay of tcam_word16 from CH to MATCH with SE from the replica word; "
                   "generated by benches/word_decks.py", words, stimulus)
    lines += ["", "* The previous key was the global mask, which every word matches, so the run starts in precharge with",
              "* every segment full and MG at VSS. The key (all ones) is set 1 ns before CH rises: w1 mismatches in bit 0,",
              "* w2 in bits 0 and 1, wall in every bit and wlast in bit 15, and wm matches, its MATCH rising from low.",
              "* While MG floats early in precharge, 1 fC put on and taken off it again gives its capacitance.",
              "imgprobe 0 w1_mg pwl(0 0 20p 0 30p 10u 120p 10u 130p 0 170p 0 180p -10u 270p -10u 280p 0)",
              "", *control(stop),
              "* search delay at the MATCH pin, and the answers, which must all be mismatches",
              "* a figure that is never reached reads 1 us",
              "let delay = 1e-6",
              f"meas tran delay trig {crossing('chin', 'rise', rise)} targ {crossing('w1_match', 'fall', rise)}",
              "let delay_ns = delay*1e9",
              "let delay_match = 1e-6",
              f"meas tran delay_match trig {crossing('chin', 'rise', rise)} targ {crossing('wm_match', 'rise', rise)}",
              "let delay_match_ns = delay_match*1e9"]
    answers = [f"answer_{word.name}" for word in words]
    lines += [f"meas tran answer_{word.name} find v({word.name}_match) at={ns(stop - 0.1)}" for word in words]
    lines += ["let wrong_outputs = " + " + ".join(f"({answer} gt $half)" for answer in answers[:-1]) + " + (answer_wm lt $half)", "",
              "* the paper's trends, CH to the 50% fall of the last segment"]
    for word, trend in zip(missing, ("1miss", "2miss", "allmiss", "seg4")):
        lines += [f"meas tran seg_{trend} trig {crossing('chin', 'rise', rise)} targ {crossing(f'x{word.name}.{LAST}', 'fall', rise)}",
                  f"let delay_{trend}_ns = seg_{trend}*1e9"]
    stages, printed = stage_measures("w1", rise)
    lines += ["", *stages,
              "* the match path's last two stages, for MATCH rising",
              f"meas tran comparator_match trig {crossing('se', 'rise', rise)} targ {crossing('xwm.xsa.qb', 'fall', rise)}",
              f"meas tran match_driver_rise trig {crossing('xwm.xsa.qb', 'fall', rise)} targ {crossing('wm_match', 'rise', rise)}",
              "let comparator_match_ps = comparator_match*1e12", "let match_driver_rise_ps = match_driver_rise*1e12",
              "meas tran key_drive trig v(dsh0) val=$half rise=1 targ v(sh0) val=$half rise=1",
              "let key_drive_ps = key_drive*1e12",
              "* MG's capacitance from the probe, and the charge MG holds as the CH pin rises, before the footers turn on",
              "meas tran mg_before find v(w1_mg) at=15p", "meas tran mg_probed find v(w1_mg) at=150p",
              "let mg_cap_ff = 1e-15/(mg_probed - mg_before)*1e15",
              f"meas tran mg_at_ch find v(w1_mg) {when('chin', 'rise', rise - EDGE)}",
              "let mg_at_ch_v = mg_at_ch", "let mg_charge_fc = mg_at_ch*mg_cap_ff",
              "* the line's level when SE fires, below VREF by the mismatch margin",
              f"meas tran ml_at_se find v(xw1.{LAST}) {sensing(rise)}",
              f"meas tran ref_at_se find v(xw1.ref) {sensing(rise)}",
              "let miss_margin_mv = (ref_at_se - ml_at_se)*1000",
              *voltage_measures("w1", 0),
              "print delay_ns delay_match_ns wrong_outputs miss_margin_mv comparator_match_ps match_driver_rise_ps",
              "print delay_1miss_ns delay_2miss_ns delay_allmiss_ns delay_seg4_ns",
              "print " + " ".join(printed), "print key_drive_ps mg_cap_ff mg_at_ch_v mg_charge_fc", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def word_decision() -> str:
    prior, key = [1] + [0] * (BITS - 1), [0] * BITS
    words = [Word("wa", [0] * BITS), Word("wb", [1] + [0] * (BITS - 1)), Word("wh", [0, 1] + [0] * (BITS - 2))]
    rise = FALL + CH_LOW_MIN
    key_time = rise - SETUP
    stop = rise + 8.0
    stimulus = Stimulus(keys=[(0.0, prior), (key_time, key)], ch=[(0.0, 1), (FALL, 0), (rise, 1)],
                        replica=[(0.0, 1), (FALL, 0), (key_time, 1)], prior=prior)
    lines = header("word_decision, a full match and a single mismatch from the precharge after a mismatching search; "
                   "generated by benches/word_decks.py", words, stimulus)
    lines += ["", "* The previous key mismatched wa in bit 0 and matched wb. The run starts at the end of that search, with",
              "* wa's segments discharged, REF 0.3 V below VREF and SE high. CH falls, stays low for exactly the",
              "* minimum time, and the next key (all zeros) is set 1 ns before CH rises: wa matches it, wb",
              "* mismatches in bit 0 with its key changed in precharge, and wh mismatches in bit 1, whose key was",
              "* held since the search before.",
              "", *control(stop), "let step = v(vdd)[0]/33", "",
              f"meas tran answer_wa find v(wa_match) at={ns(stop - 0.1)}",
              f"meas tran answer_wb find v(wb_match) at={ns(stop - 0.1)}",
              f"meas tran answer_wh find v(wh_match) at={ns(stop - 0.1)}",
              "let wrong_outputs = (answer_wa lt $half) + (answer_wb gt $half) + (answer_wh gt $half)", "",
              "* levels when SE starts to turn the tails on, and the excursions that SE causes",
              f"meas tran tse {sensing(rise)}",
              f"meas tran ml_match find v(xwa.{LAST}) {sensing(rise)}",
              f"meas tran ref_match find v(xwa.ref) {sensing(rise)}",
              f"meas tran ml_miss find v(xwb.{LAST}) {sensing(rise)}",
              f"meas tran ref_miss find v(xwb.ref) {sensing(rise)}",
              f"meas tran ml_held find v(xwh.{LAST}) {sensing(rise)}",
              f"meas tran ref_held find v(xwh.ref) {sensing(rise)}",
              "let match_margin_mv = (ml_match - ref_match)*1000",
              "let miss_margin_mv = (ref_miss - ml_miss)*1000",
              "let held_margin_mv = (ref_held - ml_held)*1000",
              "* the smaller mismatch margin in steps of the reference",
              "let miss_steps = min(ref_miss - ml_miss, ref_held - ml_held)/step",
              "let margin_mv = min(match_margin_mv, miss_margin_mv)",
              "let t_kick = tse + 0.3e-9", "set t_kick = $&t_kick",
              f"meas tran ml_kicked find v(xwa.{LAST}) at=$t_kick",
              "meas tran ref_kicked find v(xwa.ref) at=$t_kick",
              "let ml_kick_mv = (ml_kicked - ml_match)*1000", "let ref_kick_mv = (ref_kicked - ref_match)*1000", "",
              "* what the precharge left when CH rises: the last segment and REF against their levels, and MG",
              f"meas tran ml_rise find v(xwa.{LAST}) {when('chin', 'rise', FALL)}",
              f"meas tran ref_rise find v(xwa.ref) {when('chin', 'rise', FALL)}",
              f"meas tran mg_match find v(wa_mg) {when('chin', 'rise', FALL)}",
              f"meas tran mg_miss find v(wb_mg) {when('chin', 'rise', FALL)}",
              "let mg_match_v = mg_match", "let mg_miss_v = mg_miss",
              "let residue_mv = max((v(vdd)[0] - ml_rise)*1000, (v(vref)[0] - ref_rise)*1000)",
              "* the time a discharged last segment takes to come within a tenth of the step, from CH falling",
              "let restore = 1e-6", "let restored = v(vdd)[0] - 0.1*step", "set restored = $&restored",
              f"meas tran restore when v(xwa.{LAST})=$restored rise=1",
              f"let restore_ns = (restore - {FALL + EDGE / 2}e-9)*1e9",
              *voltage_measures("wb", 0),
              "print miss_steps held_margin_mv",
              "print wrong_outputs margin_mv match_margin_mv miss_margin_mv ml_kick_mv ref_kick_mv residue_mv restore_ns",
              "print mg_match_v mg_miss_v",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def word_energy(changed: int = BITS // 2) -> str:
    """Energy of one search with changed key bits flipped in the precharge before it, the word mismatching in
    bit 0 alone. The word holds X where the keys differ; with every bit changing, bit 0 mismatches key B only."""
    same = BITS - changed
    key_a, key_b = [1] * same + [0] * changed, [1] * BITS
    stored = [0] + [1] * (same - 1) + [2] * changed if same else [0] + [2] * (BITS - 1)
    words = [Word("w1", stored)]
    high = 5.0
    rise2 = FALL + CH_LOW_MIN
    fall2 = rise2 + high
    rise3 = fall2 + CH_LOW_MIN
    stimulus = Stimulus(keys=[(0.0, key_a), (rise2 - SETUP, key_b), (rise3 - SETUP, key_a)],
                        ch=[(0.0, 1), (FALL, 0), (rise2, 1), (fall2, 0), (rise3, 1)],
                        replica=[(0.0, 1), (FALL, 0), (rise2 - SETUP, 1), (fall2, 0), (rise3 - SETUP, 1)], prior=key_a)
    lines = header(f"word_energy, a search of a word that mismatches in bit 0 with {changed} of the {BITS} key bits changed, "
                   "integrated from one CH rising edge to the next; generated by benches/word_decks.py", words, stimulus)
    lines += ["", "* The run starts at the end of a search of key A, and key B (all ones, A with its upper",
              f"* {changed} bits flipped) is searched next, then A again. w1 mismatches B in bit 0. The window runs from",
              "* CH rising for B to CH rising for A, so that it holds one search, the precharge that restores every",
              f"* segment after it, and the change of {changed} key bits. VREF's charge is booked at VDD, as its",
              "* generator draws it from the supply.",
              "", *control(rise3 + 0.2),
              f"meas tran answer find v(w1_match) at={ns(fall2 - 0.1)}",
              "let wrong_outputs = answer gt $half",
              "meas tran start when v(chin)=$half rise=1", "meas tran stop when v(chin)=$half rise=2",
              "set start = $&start", "set stop = $&stop",
              "let pword = -v(vddw)*i(vword)", "let pcolumn = -v(vddc)*i(vcolumn)", "let pcontrol = -v(vdd)*i(vcontrol)",
              "meas tran eword integ pword from=$start to=$stop",
              "meas tran ecolumn integ pcolumn from=$start to=$stop",
              "meas tran econtrol integ pcontrol from=$start to=$stop",
              "let qvref = -i(vvref)", "meas tran cvref integ qvref from=$start to=$stop",
              "let energy_word_fj = eword*1e15", "let energy_column_fj = ecolumn*1e15",
              "let energy_control_fj = econtrol*1e15", "let energy_vref_fj = cvref*v(vdd)[0]*1e15",
              f"meas tran mg_at_ch find v(w1_mg) {when('chin', 'rise', fall2)}",
              "let mg_at_ch_v = mg_at_ch",
              "* the columns, the CH buffer and the replica serve all 16 rows, and their loads stand for the other rows",
              f"let fj_per_bit = (energy_word_fj + energy_vref_fj + (energy_column_fj + energy_control_fj)/{ROWS})/{BITS}",
              "print wrong_outputs fj_per_bit energy_word_fj energy_vref_fj energy_column_fj energy_control_fj mg_at_ch_v",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def word_held() -> str:
    key = [1] * BITS
    words = [Word("w1", [0] + [1] * (BITS - 1))]
    rise = FALL + CH_LOW_MIN
    stop = rise + 3.0
    stimulus = Stimulus(keys=[(0.0, key)], ch=[(0.0, 1), (FALL, 0), (rise, 1)], replica=[(0.0, 1)], prior=key)
    lines = header("word_held, device voltages with the key of a mismatching search held through the precharge that "
                   "follows and into the next search; generated by benches/word_decks.py", words, stimulus)
    lines += ["", "* w1 mismatched the key (all ones) in bit 0, and the run starts at the end of that search with its",
              "* segments discharged. The key and the replica's SH0 stay as they are while CH is low for the minimum",
              "* time, so that ML and MG rise under a CO that its search line holds high, and w1 mismatches again.",
              "", *control(stop)]
    stages, printed = stage_measures("w1", rise, chain=True)
    lines += [*stages, f"meas tran mg_at_ch find v(w1_mg) {when('chin', 'rise', FALL)}", "let mg_at_ch_v = mg_at_ch",
              *voltage_measures("w1", 0), *voltage_measures("rep", 0, replica=True),
              "print " + " ".join(printed), "print mg_at_ch_v", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def word_capacitance() -> str:
    lines = ["word_capacitance, the capacitance of each segment, of REF and of MG, from an AC source on each node at "
             "its precharge level; generated by benches/word_decks.py",
             ".lib cornerMOShv.lib mos_tt", ".include ../build/tcam_word16/tcam_word16.spice", ".param vdd=3.3", "",
             "* CH high and SE low, every cell storing 0 under the searched 0, so that MS is off and the footers hold MG",
             "vsupply vdd 0 {vdd}", "vvref vref 0 {vdd-vdd/33}", "vch ch 0 {vdd} ac 0", "vse se 0 0 ac 0",
             *[f"vsh{bit} sh{bit} 0 0" + (" ac 0" if bit == 0 else "") for bit in range(BITS)], *[f"vsl{bit} sl{bit} 0 {{vdd}}" for bit in range(BITS)],
             "xw " + " ".join(f"sh{bit} sl{bit}" for bit in range(BITS)) + " 0 0 ch mg se vref match vdd 0 tcam_word16",
             *[f"vml{k} xw.ml{k} 0 {{vdd}} ac 0" for k in range(SEGMENTS)],
             "vref xw.ref 0 {vdd-vdd/33} ac 0", "vmg mg 0 0 ac 0",
             "* the nodes that switch in a search, each at the level it holds before SE: the link outputs, the",
             "* comparator's nodes in reset, its common source a threshold below the line, and the hold latch",
             *[f"vout{k} xw.xl{k}.out 0 0 ac 0" for k in range(1, SEGMENTS)],
             *[f"v{node} xw.xsa.{node} 0 {{vdd}} ac 0" for node in ("x1", "x2", "outn", "outp")],
             "vt xw.xsa.t 0 {vdd-0.8} ac 0", "vsn xw.xsa.sn 0 0 ac 0", "vsp xw.xsa.sp 0 0 ac 0", ""]
    nodeset = []
    for bit in range(BITS):
        nodeset += [f"v(xw.xc{bit}.qa)=0", f"v(xw.xc{bit}.qab)={{vdd}}", f"v(xw.xc{bit}.qb)={{vdd}}", f"v(xw.xc{bit}.qbb)=0"]
    for first in range(0, len(nodeset), 4):
        lines.append(".nodeset " + " ".join(nodeset[first:first + 4]))
    sources = [*(f"vml{k}" for k in range(SEGMENTS)), "vref", "vmg", *(f"vout{k}" for k in range(1, SEGMENTS)),
               "vx1", "vx2", "voutn", "voutp", "vt", "vsn", "vsp", "vch", "vse", "vsh0"]
    names = [*(f"seg{k}_ff" for k in range(SEGMENTS)), "ref_ff", "mg_ff", *(f"out{k}_ff" for k in range(1, SEGMENTS)),
             "x1_ff", "x2_ff", "outn_ff", "outp_ff", "t_ff", "sn_ff", "sp_ff", "ch_ff", "se_ff", "column_ff"]
    lines += ["", ".control", "set num_threads=1"]
    for source, name in zip(sources, names):
        lines += [f"alter @{source}[acmag] = 1", "ac lin 1 10meg 10meg", f"let found = -imag(i({source}))/(2*pi*10e6)*1e15",
                  f"set {name} = $&found", f"alter @{source}[acmag] = 0"]
    # each ac run makes a plot of its own, so the figures wait in variables until the last
    lines += [f"let {name} = ${name}" for name in names]
    lines += ["let segment_ff = max(max(seg0_ff, seg1_ff), max(seg2_ff, seg3_ff))",
              f"let mg_cell_ff = mg_ff/{BITS}", f"let ref_gap_pct = (ref_ff - seg{SEGMENTS - 1}_ff)/seg{SEGMENTS - 1}_ff*100",
              "print " + " ".join(names[:6]) + " segment_ff mg_cell_ff ref_gap_pct", "print " + " ".join(names[6:]), ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"word_delay.sp": word_delay, "word_decision.sp": word_decision, "word_energy.sp": word_energy,
         "word_energy_none.sp": lambda: word_energy(0), "word_energy_all.sp": lambda: word_energy(BITS),
         "word_held.sp": word_held, "word_capacitance.sp": word_capacitance}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    for name, deck in DECKS.items():
        (out / name).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
