# tcam_cell

The ternary cell stores one ternary bit in two latches and compares it with the searched value on
its own match-line pull-down. It follows the encoding of the architecture: a stored 0 is QA = 0,
QB = 1, a stored 1 is QA = 1, QB = 0, and a stored X is QA = QB = 0. During a search the compare node
CO takes SL through NA when QA is high, SH through NB when QB is high, and is held at VSS by the
stack H1, H2 when both are low. CO drives MS, which discharges ML on a mismatch.

## Layout

Latch A sits in the lower half of the cell and latch B in the upper half, each as an NMOS row on
its own VSS rail, with their PMOS facing each other across one NWell in the middle. The lower row
also holds NA and the hold stack, and MS on a diffusion of its own right of the stack's VSS contact,
with MG on its left contact and ML on its right. The upper row holds NB. PNA sits in latch A's PMOS
row beside NA's contact columns (SL and CO), PNB in latch B's PMOS row beside NB's (CO and SH); their
contacts reach the SL and CO Metal2 columns on Via1, and PNB's SH contact joins NB's on Metal1. PNA's
gate takes QAB from H1's gate on a poly strap below its row, PNB's takes QBB from latch B's gate
column on a poly strap above its row. One pSD covers every PMOS. Cells abut on all four sides: the
VSS rails and their ptap strips are shared with the rows above and below, the VDD strip and NWell run
through, SH and SL run vertically on Metal2 and WLA, WLB, ML and MG horizontally on Metal3. The
cell has its own ntap in the middle of the NWell, right of PNB, and a ptap strip on each rail. The
pSD of the rails runs to both sides of the cell, so that it merges with the neighbour's instead of
leaving a gap narrower than pSD.b.

MG is kept away from ML. We put it in the upper half, midway between WLB and the SH jog of NB (y =
4.365 to 4.565 um in the default cell), and MS's source climbs to it on a Metal2 column of its own
right of the QBB column. Its Metal3 neighbours are then WLB and SH, which hold still during a search.
MG itself moves. It floats during precharge, mismatching cells charge it to about 1.9 V (ss_hot)
to 2.6 V (ff_cold), and the footers pull it to VSS within about 100 ps of CH rising. Beside ML, as
the first layout had it, that edge coupled about 4.3 fF into each four-cell segment and dropped a
matching segment by about 100 mV at ss_hot, which is more than the reference step. In the extracted
`tcam_word16` the coupling from MG to each segment is now 0.29 fF (ML0), 0.47 fF (ML1, ML2) and
0.42 fF (ML3), against 4.33, 4.62, 4.62 and 3.96 fF before. About half of what is left sits in each
link, around the reset device, whose MG and ML columns stand two Metal2 tracks apart for this
reason (at the Metal2 space they added another 0.27 fF a link). In an array stepped without
mirroring, MG is 1.0 um below the ML of the row above, which adds about 0.09 fF a cell to that row's
segments (0.19 fF over two cells in the extracted `tcam_tile2x2`).

| Figure | Value |
|---|---|
| transistors | 19 (13 sg13_hv_nmos, 6 sg13_hv_pmos) |
| pitch in an array | 7.66 um by 5.38 um, 41.21 um2 |
| drawn box of a lone cell (thick oxide and ptap strips past the pitch) | 7.99 um by 6.22 um, 49.70 um2 |
| wiring capacitance, extracted | 13.87 fF |

The pitch is the product of the two sides that the generator computes. The drawn box and the wiring
capacitance are the `tcam_cell.area_um2` and `tcam_cell.wiring_fF` figures of
`signoff run signoff/tcam16x16.toml --only drc,lvs,lef,pex,rebuilt` (2026-12-24). `tcam_cell_wide`
has a pitch of 8.06 um by 6.18 um, a drawn box of 58.90 um2 and 14.45 fF of wiring in the same run.

## Ports

| Port | Layer | Direction | Function |
|---|---|---|---|
| SH, SL | Metal2, vertical | in | search lines, and bit lines of both latches |
| WLA, WLB | Metal3, horizontal | in | word lines of latch A and latch B |
| ML | Metal3, horizontal | inout | match line, pulled low on a mismatch |
| MG | Metal3, horizontal, between WLB and the SH jog | inout | source of MS, the row's match ground, switched to VSS by the link footers while CH is high |
| VDD | Metal1, middle strip | supply | |
| VSS | Metal1, both rails | supply | the two rails are joined by the neighbouring rows |

## Parameters

| Field | Default | Range | Notes |
|---|---|---|---|
| l | 0.45 um | 0.45 to 0.60 um | every device, on a 10 nm grid so that the gate columns stay on the 5 nm grid |
| wn | 0.30 um | 0.30 to 0.60 um | every NMOS but MS, one finger |
| wp | 0.30 um | 0.30 to 0.60 um | every PMOS, one finger |
| ms_w | 0.30 um | 0.30 to 0.60 um | MS alone, one finger; wider than wn, its Activ stands above the NMOS row and the PMOS rows, NWell and ntap move up with it on both halves, so the cell is 2 (ms_w - wn) taller |
| name | tcam_cell | | cell name |

The default cell and `tcam_cell_wide` (l = 0.5 um, wn = 0.6 um, wp = 0.4 um) are both signed off
for DRC, LVS and LEF, alone and as a two-by-two tile (`ebecell tile`, cells stepped without
mirroring as in the array), which holds the abutment on all four sides to the kit's rules. Other
sizes in the ranges are generated but not signed off; ms_w = 0.45 and 0.6 um at the default sizes,
ms_w = 0.6 um at the wide sizes, l = 0.6 um with wn = 0.45 um, wp = 0.6 um and ms_w = 0.5 um, and a
two-by-two tile at ms_w = 0.6 um were found clean in DRC, LVS and LEF in a scratch build (2026-12-24).

A tile names its cell after itself (`tcam_tile2x2_wide_cell`), as a word does (`tcam16x16_word_cell`), and
every GDS names the kit's PCell variants after its top cell (`tcam_cell_nmosHV`, `tcam_cell_nmosHV$1`).
Views of different sizes can then be read into one layout or deck without one cell replacing another.

## Operation

A word is written with at most two word-line pulses, each while CH is low, so the footers are off and
MG floats. Pulse 1 raises WLA and WLB together, with (SH, SL) = (1, 0) for a 1 and (0, 1) for a 0 or
an X. Pulse 2, only for a word holding an X, raises WLB alone in the next CH-low phase with
(SH, SL) = (1, 0) on the X bits, which clears QB. The word lines rise after SH and SL carry the write
data and fall before they change. The key of the next search is then set at least the setup time
(1 ns) before CH rises and held while CH is high. The cell must be written after power-up, because a
latch can come up in the forbidden state QA = QB = 1.

The hold stack is what lets a stored X match. Pulse 2 leaves CO charged to SH through NB, which turns
off last, and without the stack nothing would discharge it before the next search.

### Write

The cell_write bench writes one cell on a stand-in of its segment and column: the precharge PMOS
(0.6 um) and 10 fF on ML, the footer (1.2 um) and 4 fF on MG, plain buffers of kit devices on SH and
SL, and the drains of the other 15 rows. Each case starts with ML precharged, MG at VSS and, where the
stored value allows, CO high because the previous key mismatches it. The seven writes are 0 to 1,
1 to 0, X to 1, X to 0, and 1, 0 and QA = QB = 1 to X in two phases, and each is searched with a key
that matches the written value. Two cells of another word see the same write data, which mismatch
them, and keep their value.

The settling time runs from the word line's 50% point to the first sample after which both nodes of
both latches stay within 10% of the written value's levels. A latch that has left its start state
before the write, or never settles, reads 100 ns. The droop is ML below VDD as CH starts to rise,
taken before the CH edge because the edge kicks ML above VDD through the precharge device's
overlap, and the reference segment sees the same kick. The decision affords a tenth of the reference
step (VDD/33), which is 10 mV at tt, 9 mV at ss_hot and 11 mV at ff_cold.

| Corner | settling, worst (ns) | droop at CH rising (mV) | droop over allowed | largest dip (mV) | neighbours disturbed |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 0.33 | 0.011 | 0.0011 | 402 | 0 |
| ss_hot, 2.97 V, 125 C | 0.53 | 0.57 | 0.064 | 359 | 0 |
| ff_cold, 3.63 V, -40 C | 0.23 | 0.013 | 0.0012 | 437 | 0 |
| limit | at most 5 | | at most 1 | | 0 |

These are the rows cell_write_settle, cell_write_droop, cell_write_neighbours and cell_write_peak
from `signoff sim signoff/tcam16x16.toml cell_write --corner CORNER` on the extracted cell
(2026-12-24). The slowest write is a second pulse (X from a half-written 0) at ss_hot, and the 2 ns
pulse keeps a wide margin over it. The schematic gives 0.23, 0.35 and 0.17 ns, and the extracted
wiring accounts for the rest. As a second check, a separate deck with ideal column lines and `meas`
crossings at a 1 ps step put the 1 to 0 write at tt at 0.297 ns on the same extracted netlist,
against 0.31 ns here, and a hand estimate from the kit's DC currents and the schematic's node
capacitance gives about 0.2 ns against the schematic's 0.23 ns.

The largest dip comes from a cell whose CO rises with the write data while MG is still at VSS. It
charges MG from its own segment, and the precharge device restores the segment well before CH rises.
MG is one line along the row, so in the word it carries about 25 fF (1.2 fF a cell as planned, with
the footers and reset devices) rather than the bench's 4 fF. With `--at mg_load=25f` the dip grows
to 0.87 V at tt and 0.80 V at ss_hot, and the droop at CH rising is still only 1.1 mV at ss_hot.

Because MG lies above WLB, nothing stands between ML and WLA, and the word-line edges reach ML
directly (2.3 fF a segment in the extracted word, 0.7 fF when MG ran between them). Writes in which
CO does not move dip ML by about 50 mV (17 mV with MG between), and the largest dips are 70 to 90 mV
deeper than they were. The word lines move only while CH is low, so the precharge device restores
ML before the search, as the droop column shows.

## Measured

The cell_truth bench writes one extracted cell through its own word lines, starting from
QA = QB = 1, and searches it with every stored and searched value and with X written straight over
a 1 and over a 0. The CO levels are taken in the search phase.

| Corner | wrong | CO, match (V) | CO, mismatch (V) | CO, stored X (V) | CO, worst match (V) | ML margin to VDD/2 (V) |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 0 | 0.000 | 3.300 | 0.000 | 0.000 | 1.650 |
| ss_hot, 2.97 V, 125 C | 0 | 0.000 | 2.970 | 0.000 | 0.000 | 1.485 |
| ff_cold, 3.63 V, -40 C | 0 | 0.000 | 3.630 | 0.000 | 0.000 | 1.815 |
| limit | 0 | | at least 1.5 | | -0.1 to 0.2 | |

The limits are rows of our own (cell_truth, cell_co_mismatch and cell_co_match) and hold at every
corner. The worst match is the highest CO over every search that should match, the hold cases
included, so a hold stack that only half discharges CO shows there before it flips a result.

Figures from `signoff sim signoff/tcam16x16.toml cell_truth --corner tt,ss_hot,ff_cold` on the
extracted 19-transistor cell (2026-12-24), with MG held at VSS by a kit NMOS footer that CH gates, as
the links' footers do. CO passes a mismatching search line through NA or NB and the PMOS beside it,
so it reaches the full search-line level, VDD at every corner (with an NMOS alone, in the
17-transistor cell, it sat about a body-affected threshold below: 2.345 V at tt).
The ML margin is set by the mismatch cases, which discharge ML fully within the 2 ns search window.
The match cases also gain the charge that the bench's precharge device injects when CH rises,
which lifts ML a little above VDD, so a weakening on the match side shows late in this margin.
