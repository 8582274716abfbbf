#!/usr/bin/env python3
"""Writes the word benches (word_delay, word_decision, word_energy, word_precharge) from one description
of the search path's stimulus, so that every deck drives the word in the same way."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from ebecell.sense import size  # noqa: E402
from ebecell.tcam import SegmentLink  # noqa: E402

BITS, SEGMENT = 16, 4
SEGMENTS = BITS // SEGMENT
ROWS = 16
LAST = f"ml{SEGMENTS - 1}"

# Gate area on CH in one word: the precharge PMOS of every link and of the reference copy, and the
# footer of every link but the first, and of the copy
LINK = SegmentLink()
CH_AREA = LINK.w * LINK.l * ((SEGMENTS + 1) * LINK.nf_precharge + SEGMENTS * LINK.nf_reset)
# SE in one word: the comparator's tail and its four reset PMOS of 2 um
SIZES = size(0.02, 0.0)
SE_AREA = SIZES.tail_w * SIZES.tail_nf * SIZES.tail_units * SIZES.tail_l + 4 * 2.0 * 0.45
# each cell hangs three 0.3 um drains on each of SH and SL
COLUMN_DRAIN = 3 * 0.30

STANDINS = """\
* Stand-ins of kit devices for the parts of the macro that are not built yet. The column driver gates its
* data with its own branch of CH, so that SH and SL are low while CH is low.
.subckt inv a y vdd vss wn=1u wp=2u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
.ends inv
.subckt column d chc line vdd vss
xn1 nb d m vss sg13_hv_nmos w=2u l=0.45u ng=1
xn2 m chc vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xp1 nb d vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xp2 nb chc vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xn3 line nb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xp3 line nb vdd vdd sg13_hv_pmos w=8u l=0.45u ng=4
.ends column
"""


@dataclass
class Word:
    """One word of the bench: its instance name, what it stores (0, 1 or 2 for X) and the search key."""

    name: str
    stored: list[int]


def key_lines(key: list[int]) -> tuple[list[int], list[int]]:
    """Data of the SH and SL drivers for a searched key (2 is a global mask)."""
    return [int(k == 1) for k in key], [int(k == 0) for k in key]


def mismatches(stored: list[int], key: list[int]) -> list[int]:
    return [bit for bit, (s, k) in enumerate(zip(stored, key)) if s != 2 and k != 2 and s != k]


def cell_ic(prefix: str, stored: int, sh: float | str, sl: float | str) -> list[str]:
    """Latch nodes for the stored value and CO for the lines, as voltages or parameter names."""
    qa, qb = {0: (0, 1), 1: (1, 0), 2: (0, 0)}[stored]
    level = lambda bit: "{vdd}" if bit else "0"
    co = {0: sh, 1: sl, 2: "0"}[stored]
    return [f"v({prefix}.qa)={level(qa)}", f"v({prefix}.qab)={level(1 - qa)}",
            f"v({prefix}.qb)={level(qb)}", f"v({prefix}.qbb)={level(1 - qb)}", f"v({prefix}.co)={co}"]


def header(title: str, words: list[Word], key: list[int], previous: list[int] | None) -> list[str]:
    """Supplies, CH buffer, column drivers, words, replica and the initial state.

    previous is the key of the search before the deck starts, for a deck that starts in the precharge
    after it; None starts every segment precharged."""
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
        "* CH pin to the words through the CH buffer, and to the column drivers on a branch of their own",
        "xbuf1 chin chb vdd 0 inv wn=4u wp=8u", "xbuf2 chb ch vdd 0 inv wn=24u wp=48u",
        "xcbuf1 chin ccb vdd 0 inv wn=4u wp=8u", "xcbuf2 ccb chc vdd 0 inv wn=24u wp=48u",
        f"* the other {other} rows: gates on CH and SE, and drains on every column line",
        f"xchload 0 ch 0 0 sg13_hv_pmos w={round(other * CH_AREA / 0.45, 2)}u l=0.45u ng={max(1, other * 2)}",
        f"xseload 0 se 0 0 sg13_hv_nmos w={round((other + 1) * SE_AREA / 1.0, 2)}u l=1u ng={max(1, other + 1)}",
        "",
    ]
    # a deck that starts after a search holds the previous key until 1 ns, 0.5 ns after CH falls
    sh, sl = key_lines(key)
    before = key_lines(previous) if previous is not None else (sh, sl)
    for bit in range(BITS):
        for line, data, old in ((f"sh{bit}", sh[bit], before[0][bit]), (f"sl{bit}", sl[bit], before[1][bit])):
            if data == old:
                lines.append(f"xd{line} {'vddc' if data else '0'} chc {line} vddc 0 column")
            else:
                lines.append(f"vd{line} d{line} 0 pwl(0 {{{old}*vdd}} 1n {{{old}*vdd}} {{1n+edge}} {{{data}*vdd}})")
                lines.append(f"xd{line} d{line} chc {line} vddc 0 column")
            lines.append(f"xl{line} {line} 0 0 0 sg13_hv_nmos w={round(other * COLUMN_DRAIN, 2)}u l=0.45u ng={max(1, other)}")
    lines += ["* the replica searches SH0 over a stored 0 in every search, and its other columns are held low",
              "xdrsh vddc chc rsh vddc 0 column", ""]
    columns = " ".join(f"sh{bit} sl{bit}" for bit in range(BITS))
    for word in words:
        lines.append(f"x{word.name} {columns} 0 0 ch se vref {word.name}_match vddw 0 tcam_word16")
    replica_columns = "rsh 0 " + " ".join("0 0" for _ in range(BITS - 1))
    lines += [f"xrep {replica_columns} 0 0 ch se vdd 0 tcam_replica16", ""]

    # initial state
    ic = []
    discharged = previous is not None
    search = previous if discharged else key
    psh, psl = key_lines(search)
    for word in words:
        for bit, stored in enumerate(word.stored):
            at = lambda b: "{vdd}" if b else "0"
            ic += cell_ic(f"x{word.name}.xc{bit}", stored, at(psh[bit]) if discharged else "0",
                          at(psl[bit]) if discharged else "0")
        missed = mismatches(word.stored, previous) if discharged else []
        first = min(missed) // SEGMENT if missed else SEGMENTS
        for k in range(SEGMENTS):
            low = k >= first
            ic += [f"v(x{word.name}.ml{k})={'0' if low else '{vdd}'}", f"v(x{word.name}.out{k})={'{vdd}' if low else '0'}"]
        # after a search REF is left below VREF by the comparator's kick; the hold latch is set against the answer
        ic.append(f"v(x{word.name}.ref)={'{vdd-vdd/33-0.3}' if discharged else '{vdd-vdd/33}'}")
        expect_match = not mismatches(word.stored, key)
        sa = f"x{word.name}.xsa"
        settled = "0" if discharged else "{vdd}"
        ic += [f"v({sa}.outn)={{vdd}}", f"v({sa}.outp)={settled}", f"v({sa}.x1)={{vdd}}", f"v({sa}.x2)={settled}",
               f"v({sa}.sn)=0", f"v({sa}.sp)={'{vdd}' if discharged else '0'}",
               f"v({sa}.q)={'0' if expect_match else '{vdd}'}",
               f"v(x{word.name}.xsa.qb)={'{vdd}' if expect_match else '0'}",
               f"v({word.name}_match)={'0' if expect_match else '{vdd}'}"]
    for bit in range(BITS):
        ic += cell_ic(f"xrep.xc{bit}", 0 if bit == 0 else 2, "{vdd}" if (discharged and bit == 0) else "0", "0")
    for k in range(SEGMENTS):
        ic += [f"v(xrep.ml{k})={'0' if discharged else '{vdd}'}", f"v(xrep.out{k})={'{vdd}' if discharged else '0'}"]
    ic += [f"v(xrep.xt.det)={'{vdd}' if discharged else '0'}", f"v(xrep.xt.seb)={'0' if discharged else '{vdd}'}",
           f"v(se)={'{vdd}' if discharged else '0'}"]
    # After a search the drivers raise the previous key's lines themselves before CH falls, because a start
    # with the lines already high stops ngspice at the first time point at tt and ff_cold.
    if not discharged:
        for bit in range(BITS):
            ic += [f"v(sh{bit})=0", f"v(sl{bit})=0", f"v(xdsh{bit}.nb)={{vdd}}", f"v(xdsl{bit}.nb)={{vdd}}"]
    high, low = ("{vdd}", "0") if discharged else ("0", "{vdd}")
    ic += [f"v(xdrsh.nb)={low}", f"v(rsh)={high}"] if not discharged else []
    ic += [ f"v(ch)={high}", f"v(chc)={high}", f"v(chb)={low}", f"v(ccb)={low}"]
    lines.append("* initial state, set in full because the run starts with uic")
    for start in range(0, len(ic), 4):
        lines.append(".ic " + " ".join(ic[start:start + 4]))
    return lines


def chin(rises: list[str], falls: list[str]) -> str:
    points = ["0 0"]
    for rise, fall in zip(rises, falls + [None]):
        points += [f"{rise} 0", f"{{{rise}+edge}} {{vdd}}"]
        if fall:
            points += [f"{fall} {{vdd}}", f"{{{fall}+edge}} 0"]
    return "vchin chin 0 pwl(" + " ".join(points) + ")"


def word_delay() -> str:
    ones = [1] * BITS
    words = [Word("w1", [0] + [1] * (BITS - 1)), Word("w2", [0, 0] + [1] * (BITS - 2)),
             Word("wall", [0] * BITS), Word("wlast", [1] * (BITS - 1) + [0])]
    lines = header("word_delay, search delay of tcam_word16 from CH to MATCH with SE from the replica word; "
                   "generated by benches/word_decks.py", words, ones, None)
    lines += ["", "* the key is all ones: w1 mismatches in bit 0, w2 in bits 0 and 1, wall in every bit, wlast in bit 15",
              ".param edge=50p tsearch=1n", chin(["tsearch"], []), "",
              ".control", "set num_threads=1", "tran 20p 12n uic", "let half = v(vdd)[0]/2", "set half = $&half", "",
              "* search delay at the MATCH pin, and the answers, which must all be mismatches",
              "* a figure that is never reached reads 1 us",
              "let delay = 1e-6",
              "meas tran delay trig v(chin) val=$half rise=1 td=0.9n targ v(w1_match) val=$half fall=1 td=0.9n",
              "let delay_ns = delay*1e9",
              "meas tran answer_w1 find v(w1_match) at=11.9n", "meas tran answer_w2 find v(w2_match) at=11.9n",
              "meas tran answer_wall find v(wall_match) at=11.9n", "meas tran answer_wlast find v(wlast_match) at=11.9n",
              "let wrong_outputs = (answer_w1 gt $half) + (answer_w2 gt $half) + (answer_wall gt $half) + (answer_wlast gt $half)",
              "", "* the paper's trends, CH to the 50% fall of the last segment",
              f"meas tran seg_last trig v(chin) val=$half rise=1 td=0.9n targ v(xw1.{LAST}) val=$half fall=1 td=0.9n",
              f"meas tran seg_2miss trig v(chin) val=$half rise=1 td=0.9n targ v(xw2.{LAST}) val=$half fall=1 td=0.9n",
              f"meas tran seg_allmiss trig v(chin) val=$half rise=1 td=0.9n targ v(xwall.{LAST}) val=$half fall=1 td=0.9n",
              f"meas tran seg_seg4 trig v(chin) val=$half rise=1 td=0.9n targ v(xwlast.{LAST}) val=$half fall=1 td=0.9n",
              "let delay_1miss_ns = seg_last*1e9", "let delay_2miss_ns = seg_2miss*1e9",
              "let delay_allmiss_ns = seg_allmiss*1e9", "let delay_seg4_ns = seg_seg4*1e9", "",
              "* stages of the budget, each from the 50% point of the one before",
              "meas tran ch_buffer trig v(chin) val=$half rise=1 td=0.9n targ v(ch) val=$half rise=1 td=0.9n",
              "meas tran column trig v(chin) val=$half rise=1 td=0.9n targ v(sh0) val=$half rise=1 td=0.9n",
              "meas tran co trig v(sh0) val=$half rise=1 td=0.9n targ v(xw1.xc0.co) val=$half rise=1 td=0.9n",
              "meas tran first_segment trig v(xw1.xc0.co) val=$half rise=1 td=0.9n targ v(xw1.ml0) val=$half fall=1 td=0.9n"]
    for k in range(1, SEGMENTS):
        lines.append(f"meas tran link{k} trig v(xw1.ml{k - 1}) val=$half fall=1 td=0.9n targ v(xw1.ml{k}) val=$half fall=1 td=0.9n")
    lines += [f"meas tran replica_lag trig v(xw1.{LAST}) val=$half fall=1 targ v(xrep.{LAST}) val=$half fall=1",
              f"meas tran detector trig v(xrep.{LAST}) val=$half fall=1 td=0.9n targ v(xrep.xt.det) val=$half rise=1 td=0.9n",
              "meas tran margin trig v(xrep.xt.det) val=$half rise=1 td=0.9n targ v(xrep.xt.seb) val=$half fall=1 td=0.9n",
              "meas tran se_drive trig v(xrep.xt.seb) val=$half fall=1 td=0.9n targ v(se) val=$half rise=1 td=0.9n",
              "meas tran comparator trig v(se) val=$half rise=1 td=0.9n targ v(xw1.xsa.qb) val=$half rise=1 td=0.9n",
              "meas tran match_driver trig v(xw1.xsa.qb) val=$half rise=1 td=0.9n targ v(w1_match) val=$half fall=1 td=0.9n"]
    stages = ["ch_buffer", "column", "co", "first_segment", *[f"link{k}" for k in range(1, SEGMENTS)],
              "replica_lag", "detector", "margin", "se_drive", "comparator", "match_driver"]
    for stage in stages:
        lines.append(f"let {stage}_ps = {stage}*1e12")
    lines += ["* the line's level when SE fires, below VREF by the mismatch margin",
              f"meas tran ml_at_se find v(xw1.{LAST}) when v(se)=$half rise=1 td=0.9n",
              "meas tran ref_at_se find v(xw1.ref) when v(se)=$half rise=1 td=0.9n",
              "let miss_margin_mv = (ref_at_se - ml_at_se)*1000",
              "print delay_ns wrong_outputs miss_margin_mv",
              "print delay_1miss_ns delay_2miss_ns delay_allmiss_ns delay_seg4_ns",
              "print " + " ".join(f"{stage}_ps" for stage in stages), ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# CH low in the decision deck, the datasheet's minimum: a discharged last segment and its reference are
# back within a tenth of the VREF step at ss_hot by then (word_decision.restore_ns)
CH_LOW_MIN = "4n"


def word_decision() -> str:
    previous, key = [1] * BITS, [0] * BITS
    words = [Word("wa", [0] * BITS), Word("wb", [1] + [0] * (BITS - 1))]
    lines = header("word_decision, a full match and a single mismatch from the precharge after a mismatching search; "
                   "generated by benches/word_decks.py", words, key, previous)
    lines += ["", "* Both words mismatched the previous key (all ones) and start with every segment discharged, REF 0.3 V",
              "* below VREF and SE high. CH is low for exactly the minimum time, then the key (all zeros) is searched:",
              "* wa stores all zeros and matches, wb stores a one in bit 0 and mismatches there.",
              f".param edge=50p fall=0.5n tlow={CH_LOW_MIN}",
              "vchin chin 0 pwl(0 {vdd} fall {vdd} {fall+edge} 0 {fall+tlow} 0 {fall+tlow+edge} {vdd})", "",
              ".control", "set num_threads=1", "tran 20p 14n uic", "let half = v(vdd)[0]/2", "set half = $&half",
              "let step = v(vdd)[0]/33", "",
              "meas tran answer_wa find v(wa_match) at=13.9n", "meas tran answer_wb find v(wb_match) at=13.9n",
              "let wrong_outputs = (answer_wa lt $half) + (answer_wb gt $half)", "",
              "* levels when SE fires, and the excursions that SE causes",
              f"meas tran tse when v(se)=$half rise=1 td=0.9n",
              f"meas tran ml_match find v(xwa.{LAST}) when v(se)=$half rise=1 td=0.9n",
              "meas tran ref_match find v(xwa.ref) when v(se)=$half rise=1 td=0.9n",
              f"meas tran ml_miss find v(xwb.{LAST}) when v(se)=$half rise=1 td=0.9n",
              "meas tran ref_miss find v(xwb.ref) when v(se)=$half rise=1 td=0.9n",
              "let match_margin_mv = (ml_match - ref_match)*1000",
              "let miss_margin_mv = (ref_miss - ml_miss)*1000",
              "let margin_mv = min(match_margin_mv, miss_margin_mv)",
              "let t_kick = tse + 0.3e-9", "set t_kick = $&t_kick",
              f"meas tran ml_kicked find v(xwa.{LAST}) at=$t_kick",
              "meas tran ref_kicked find v(xwa.ref) at=$t_kick",
              "let ml_kick_mv = (ml_kicked - ml_match)*1000", "let ref_kick_mv = (ref_kicked - ref_match)*1000", "",
              "* what the precharge left: the last segment and REF against their levels when CH rises",
              "meas tran tlow_end when v(chin)=$half rise=1", "set tlow_end = $&tlow_end",
              f"meas tran ml_rise find v(xwa.{LAST}) at=$tlow_end",
              "meas tran ref_rise find v(xwa.ref) at=$tlow_end",
              "let residue_mv = max((v(vdd)[0] - ml_rise)*1000, (v(vref)[0] - ref_rise)*1000)",
              "* the time a discharged last segment takes to come within a tenth of the step, from CH falling",
              "let restore = 1e-6", "let restored = v(vdd)[0] - 0.1*step", "set restored = $&restored",
              f"meas tran restore when v(xwa.{LAST})=$restored rise=1",
              "let restore_ns = (restore - 0.5e-9)*1e9",
              "print wrong_outputs margin_mv match_margin_mv miss_margin_mv ml_kick_mv ref_kick_mv residue_mv restore_ns",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def word_energy() -> str:
    key = [1] * BITS
    words = [Word("w1", [0] + [1] * (BITS - 1))]
    lines = header("word_energy, two identical searches of a word that mismatches in bit 0, the second integrated "
                   "from one CH rising edge to the next; generated by benches/word_decks.py", words, key, None)
    lines += ["", "* CH low for the minimum time, then 6 ns of search; the window holds one search and the",
              "* precharge that restores every segment after it",
              f".param edge=50p low={CH_LOW_MIN} high=6n",
              chin(["1n", "{1n+high+low}", "{1n+2*(high+low)}"], ["{1n+high}", "{1n+2*high+low}"]), "",
              ".control", "set num_threads=1", "tran 20p 21.5n uic", "let half = v(vdd)[0]/2", "set half = $&half", "",
              "meas tran answer find v(w1_match) at=16.9n",
              "let wrong_outputs = answer gt $half",
              "meas tran start when v(chin)=$half rise=2", "meas tran stop when v(chin)=$half rise=3",
              "set start = $&start", "set stop = $&stop",
              "let pword = -v(vddw)*i(vword)", "let pcolumn = -v(vddc)*i(vcolumn)", "let pcontrol = -v(vdd)*i(vcontrol)",
              "meas tran eword integ pword from=$start to=$stop",
              "meas tran ecolumn integ pcolumn from=$start to=$stop",
              "meas tran econtrol integ pcontrol from=$start to=$stop",
              "let energy_word_fj = eword*1e15", "let energy_column_fj = ecolumn*1e15",
              "let energy_control_fj = econtrol*1e15",
              "* the columns, the CH buffer and the replica serve all 16 rows, and their loads stand for the other rows",
              f"let fj_per_bit = (energy_word_fj + (energy_column_fj + energy_control_fj)/{ROWS})/{BITS}",
              "print wrong_outputs fj_per_bit energy_word_fj energy_column_fj energy_control_fj",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    (out / "word_delay.sp").write_text(word_delay())
    (out / "word_decision.sp").write_text(word_decision())
    (out / "word_energy.sp").write_text(word_energy())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
