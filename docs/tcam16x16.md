# tcam16x16 macro

This page is the datasheet draft of tcam16x16, a ternary CAM of 16 words of 16 bits in the 3.3 V thick-oxide domain of SG13G2. Each bit is one tcam_cell, which stores two latch bits (QA and QB) and pulls its word's match line low through a single device (MS) when the searched value differs from the stored one. A word's match line is split into four segments of four cells, chained so that a mismatch in any segment discharges the last one. At the end of each word a clocked comparator compares the last segment with the word's reference segment (REF, precharged from VREF) when SE fires, and holds the answer on MATCH. SE comes from a replica row at the top of the array, so it tracks the cells and the segment chain. Column drivers below the rows drive the SH and SL lines of every column, and the control corner at the right holds the CH buffer, the VREF generator and the replica's word-line inverter.

The macro is built by the specification's example, from the command line or from Python, and both write the same views:

```sh
ebecell tcam --words 16 --bits 16 --segment 4 -o build/tcam16x16
```

```python
arr = TcamArray(words=16, bits=16, segment=4, sa=MatchLineSA(w_in=2.0))
arr.write_spice("build/tcam16x16"); arr.write_gds("build/tcam16x16"); arr.write_lef("build/tcam16x16")
```

The generator takes 2 to 16 words and 2 to 16 bits, in segments of 1 to 8 cells with at least two segments a word. The CH buffer, the SE driver and the VREF generator are sized for 16 rows of 16 bits, so larger sizes are refused. Only 16 x 16 is signed off. A size out of range gives a one-line error and leaves the output folder as it was.

## Pins

| Pin | Direction | Layer | Function |
|---|---|---|---|
| SH0 to SH15, SL0 to SL15 | in | Metal2, bottom edge | key and write data of each column (see Encoding), one column driver each. The key is set at least the setup time before CH rises and held while CH is high |
| WLA0 to WLA15, WLB0 to WLB15 | in | Metal3, left edge | word lines of latches A and B of each row, high only while CH is low. They drive the row's lines directly |
| CH | in | Metal4, top edge | precharge, active low. Its rising edge starts a search. The timing holds for CH driven by an inverter of sg13_hv devices, 8 um NMOS and 16 um PMOS at 0.45 um (CH rising in 523 ps, 10% to 90%, at ss_hot) |
| EN | in | Metal4, top edge | enables VREF, low in standby |
| MATCH0 to MATCH15 | out | Metal4, right edge | search result of each row, high on match, held until the next search. The timing holds for 20 fF on each MATCH |
| VDD, VSS | supply | Metal2 straps at the left edge | 3.3 V domain |

Pin SHk is bit k of the specification's SH[15:0], and so on for the other buses.

## Encoding

| Value | Stored QA, QB | Searched SH, SL |
|---|---|---|
| 0 | 0, 1 | 0, 1 |
| 1 | 1, 0 | 1, 0 |
| X | 0, 0 (local mask) | 0, 0 (global mask) |

A stored X matches every search, and a searched X matches every word. The state QA = QB = 1 shorts SH to SL inside the cell and is never written.

## Floorplan

The rows are the word of the next section (tcam16x16_word), sixteen of them stacked directly on each other. A word is two cell rows tall (10.76 um), because its sense amplifier takes two cell rows, and its cells and links use only the lower one. The rows share their VSS rails where they meet, and every SH and SL column line continues on Metal2 through the empty upper half of each row, so a column is one straight line from its driver to the top row. The replica row (tcam16x16_replica) sits 0.8 um above the last row, at the far end of the column lines from their drivers. The gap keeps the contacts of its bottom rail from merging with those of the last sense amplifier's top rail.

| Block | Where | Size (um) |
|---|---|---|
| column drivers (tcam16x16_drivers), a two-inverter buffer for every SH and SL line on its column's x | bottom, in a ptap ring (NMOS) and an ntap ring (PMOS) | 156.94 x 13.26 |
| sixteen rows of tcam16x16_word | above the drivers, from 1.5 um | 236.495 x 10.76 each |
| replica row with its SE buffer and driver | above the last row | about 210 x 5.38 |
| four Metal5 lines (SE, VREF, CH to the rows, ENB) | right of the rows | |
| control corner (tcam16x16_control): CH buffer (20 and 40 um, then 60 and 120 um), ENB inverter, VREF generator | right of the lines, from the first row up | 59.635 x 122.12 |

The control corner and the column drivers are ringed. The cell rows are not, and neither is the column of sense amplifiers at the rows' right end, which is part of the word rows with the well taps of its own rows. A ring around that column would cut each row between its last segment and the comparator's input, and lengthen a line that already misses its 15 fF budget.

Each row's CH, SE and VREF lines (Metal4) run out to their Metal5 line at the right, and MATCH runs on Metal4 under those lines, climbs to Metal5 over the control corner, and comes down to a Metal4 pin at the right edge. The corner's CH and VREF outputs turn left below the first row on Metal5 to their lines. The supplies enter on two Metal2 straps at the left edge, which take every row's rails through Via1 and the drivers' ring pads, and on two Metal3 buses below the drivers, which take the corner's supply pins. Four Metal3 strips above the replica row carry the rows' CH to the replica's CH line, VREF to the replica's SH0 column, ENB to the replica's word lines (through a Metal2 jumper left of the row), and VSS and VDD to its other columns.

The LEF blocks each placed block with one rectangle a metal layer, and lists the macro's own wiring as it is. Its pins lie outside those rectangles, so no pin is under an obstruction.

## The replica row

The replica is a row of the same cells and links, with the SE buffer and driver (tcam_timing, here 6 and 24 fingers of 1 um, PMOS twice as wide) at its end. SE is made from the inverter output of its first link (TAP). Its word lines are ENB, so while EN is low every replica cell is written: SH0 is VREF, discharged to 0 V in standby, every other SH is VSS and every SL is VDD, which writes 0 everywhere. When EN rises, ENB closes the word lines long before VREF comes up, and from then on the first cell searches VREF on SH0 over its stored 0, a mismatch in every search with the key held. The other cells search 0 and never mismatch.

A held key is the slow case of a real word, and the replica follows it. Its first cell keeps MS on through every precharge and lifts the replica's floating match ground MGR to about VREF less a threshold, and after each search the tap link's reset device adds to that charge while TAP falls. The footers must return the charge before the first segment can fall. The replica's links therefore carry footers of 4 um where a word's carry 2.4 um, and the tap link's inverter (4 um PMOS, 1 um NMOS) drives TAP along the row to the timing cell. SE then comes early enough for the search delay and late enough for the slowest word (see Search).

## Search

While CH is low every match-line segment is precharged to VDD and the footers in the segment links are off, so the row's match ground MG floats. The key is set on the SH and SL pins during this time, at least the setup time (1 ns) before CH rises. The column drivers are plain buffers, so the key reaches the columns as soon as it is set. A cell that mismatches the key turns its MS on, but with MG floating it only lifts MG to about CO less a threshold and cannot discharge its segment. The rising edge of CH turns the precharge off and the footers on, MG returns to VSS, and every mismatching cell discharges its segment. The key is held while CH is high. The replica word fires SE from an early link of its own segment chain, and each comparator latches its decision onto MATCH.

A mismatching cell keeps MS on for as long as the key is held in precharge, so after a long precharge MG stands at about CO less a threshold (about 1.5 V at ss_hot), and after a mismatching search the reset devices add to it while the segments recover. The footers return that charge when CH rises, which is part of the first segment's delay. A word whose key was held through a long precharge is therefore the slowest, and SE must not rise before its last segment is three steps of VDD/33 below REF. The replica tracks that case (see The replica row).

The search delay is taken from CH rising through 50% to MATCH crossing 50%, with one mismatching bit in the first segment, for CH driven by an inverter of 8 um NMOS and 16 um PMOS and 20 fF on every MATCH (see Pins).

## Write

SH and SL are also the bit lines of both latches. A write is made while CH is low. The footers are then off and MG floats, so no match line can be discharged whatever the write data do to CO, and the search that follows is a search of the data just written. The write data are set on SH and SL, the word lines rise after the columns carry them and fall before they change, and the key of the next search follows at least the setup time before CH rises. A word is written with at most two pulses of 2 ns, and the two pulses of a word holding an X go into two consecutive CH-low phases.

| Pulse | CH-low phase | Word lines | Bits holding 0 or 1 | Bits holding X |
|---|---|---|---|---|
| 1 | the first | WLA and WLB together | their value, as for a search | (SH, SL) = (0, 1) |
| 2, only if the word holds an X | the next | WLB alone | their value again | (SH, SL) = (1, 0), which clears QB |

No bit passes through QA = QB = 1 in this sequence, whatever it held before. For example, writing 1 0 X X into bits 3 to 0 takes (SH, SL) = (1, 0), (0, 1), (0, 1), (0, 1) on WLA and WLB in one CH-low phase, then (1, 0), (0, 1), (1, 0), (1, 0) on WLB alone in the next. The search between the two phases sees the half-written word, in which every X bit still holds 0, and the behavioural Verilog gives that result. A write cycle is therefore one search cycle longer than a word without X needs.

The write data reach every word on the columns. In another word a cell that mismatches them turns on MS while MG is still at VSS, and it charges MG from its own segment, which dips by some hundreds of mV before the precharge device restores it. The word lines and the key come later in the phase, so the segment is back at VDD long before CH rises. The cell_write bench holds this case and the written cells themselves. Its figures are in docs/tcam_cell.md.

## Power-up and initialisation

The latches power up in no defined state, and a cell can come up as QA = QB = 1. Every word must be written after power-up before its MATCH output is used. Initialisation leaves the whole array at X in two consecutive CH-low phases:

1. every WLA together, with (SH, SL) = (0, 1) on every column, which clears QA
2. every WLB together, with (SH, SL) = (1, 0) on every column, which clears QB

Each column driver must overpower the 16 latches of its column at once, and in the first phase also carry the SH to SL current of every cell in its column that came up as QA = QB = 1. The drivers keep the sizes of the word bench's stand-in (4 um NMOS and 8 um PMOS last), and no bench has run this initialisation on the macro yet (signoff/pending).

## Standby and wake-up

Standby is EN, CH, SH, SL and every word line low. CH low keeps every segment precharged, so the segment inverters see full-rail inputs, and SH and SL low keep every MS off. EN low switches the VREF generator off and discharges VREF, and it writes the replica's cells through their word lines. We do not allow CH to be parked high in standby. The first segments of matching words would then float at VDD, drift toward mid-rail on leakage over milliseconds, and leave their inverters conducting.

VREF is decoupled and starts from 0 V when EN rises, and every word's REF follows it through its precharge device. A search started before they have settled can read a mismatching word as a match, so CH must stay low for the wake-up time after EN rises. We set it at 700 ns, the limit of the VREF generator's own wake-up row (vref_wake, at most 700 ns, 556 ns at worst), and the wake bench searches the whole macro that long after EN rises, from a settled standby with VREF discharged, at every corner.

## Operating rules

| Rule | Requirement | Flagged by the behavioural Verilog |
|---|---|---|
| Key setup and hold | SH and SL carry the key at least the setup time (1 ns) before CH rises and do not change while CH is high | a change of SH or SL while CH is high |
| Write with CH low | WLA and WLB are high only while CH is low. They rise after SH and SL carry the write data and fall before SH and SL change | a word line high while CH is high |
| Write sequence | A word is written as in the write table, its two pulses in two consecutive CH-low phases | QA = QB = 1 in any cell |
| Write after power-up | Every word is written before its MATCH output is used | every cell starts unknown, so an unwritten word gives MATCH = X |
| Standby | EN, CH, SH, SL and every word line low | EN low with CH high |
| Wake-up | CH rises no sooner than 700 ns after EN rises | |
| CH low | at least 6 ns between searches | |

The behavioural Verilog is not written yet (signoff/pending).

## Timing

Every figure of the sections Timing, Decision, and Energy, leakage and area is from the CI run (`.ci/run`, which runs `signoff run signoff/tcam16x16.toml`) on a clean clone of main at commit 02fc55d (2026-12-25), on the extracted macro, unless it names another run. The benches drive CH through an inverter of sg13_hv devices (8 um NMOS, 16 um PMOS, 0.45 um long) and load every MATCH with 20 fF, and the search delay holds for that driver and load (see Pins).

| Figure | Limit | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|---|
| key setup, SH and SL to CH rising | at least 1 ns | | | | applied by every bench |
| CH low between searches | at least 6 ns | | | | applied by search, decision and energy |
| search delay, CH to MATCH falling, one mismatch in the first segment (ns) | 3 | 1.86 | 2.91 | 1.30 | search_delay |
| CH to MATCH rising after a full match (ns) | 3 | 1.74 | 2.72 | 1.22 | search_delay_match |
| CH pin rising, 10% to 90% (ps) | | 336 | 523 | 226 | printed by search |
| word-line pulse | 2 ns, only while CH is low | | | | write rule |
| write, word-line edge to both nodes of every written latch within 10% (ns) | 5 | 0.28 | 0.49 | 0.23 | write_settle |
| wake-up, EN rising to CH rising | 700 ns | | | | wake, every answer right at every corner |

The search delay is the slowest of rows 0 and 15 in the first search, after a long precharge with the key's bit 0 held, and of row 4 in the second, after exactly 6 ns of CH low. Rows 0 and 15 are the rows nearest to and farthest from the column drivers. At ss_hot the first search takes 2.892 ns and the second 2.911 ns, and the replica's MGR stands at 1.56 and 1.76 V as CH rises. The stages of the search path at ss_hot follow, each from the 50% point of the stage before, on row 0 in the first search. The SE branch starts from the first link's output, so the chain's links 2 to 4 are off the critical path.

| Stage at ss_hot | Budget (ps) | Macro (ps) |
|---|---|---|
| CH pin to the rows' CH (control corner's buffer) | 400 | 457 |
| footers clear MG, first segment through its inverter | 600 | 366 |
| links 2, 3 and 4 | 200 each | 154, 146, 115 |
| replica lag, row 0's first link to the replica's TAP | | 174 |
| SE buffer and driver | | 194 and 263 |
| comparator, SE to the hold latch | 200 | 1232 |
| MATCH driver, into 20 fF | 350 | 203 |
| CH pin to MATCH falling | 2100 (row 3000) | 2892 |

The macro keeps 89 ps of the 3 ns at ss_hot. The CH buffer is over its budget, because the kit inverter on the pin rises in about half a nanosecond into the buffer's first stage, and the first segment carries the charge that a held mismatch leaves on MG. The comparator remains the largest stage by far, as in the word.

The key reaches its column line in 156, 228 and 115 ps (tt, ss_hot, ff_cold, SH0 pin to its column through the driver). The trends of the paper, CH to the 50% fall of the last segment, are 0.80 ns for one mismatching bit in the first segment at tt, 0.72 ns for two, 0.44 ns for every bit and 0.56 ns for one in the last segment (1.24, 1.13, 0.69 and 0.82 ns at ss_hot).

## Decision

Over 40 mismatch samples at tt and at every corner no row answered wrong (sense_decision, sense_corners). The decision bench searches every row twice, so the margins are those a search leaves for the next one with VREF from its own generator.

| Figure | tt | ss_hot | ff_cold | 40 samples at tt |
|---|---|---|---|---|
| wrong answers of the 16 rows | 0 | 0 | 0 | 0 in every sample |
| smallest match margin at SE (mV), at least 43 | 110 | 97 | 124 | 107.8 to 110.5 |
| smallest mismatch margin at SE, in steps of VDD/33, at least 3 | 29.3 | 28.6 | 29.8 | 28.4 to 29.9 |
| VREF below VDD as CH rises (mV) | 147 | 128 | 167 | |

The match margin must be at least 1.5 times the comparator's measured 3-sigma offset (28.1 mV, mlsa_offset over 40 samples), so the row holds 43 mV. That offset leaves out the shift of the comparator's flip point with its previous answer. The mismatching lines are almost fully discharged when SE rises, which is why the mismatch margin is so large. Note that VREF does not stand at the divider's 100 mV below VDD while the macro searches. The sixteen REF nodes recharge from it in every precharge and pull it down, and the generator's 10 kohm source and 8 pF only slowly bring it back. The step the comparators see is therefore set by that charge, and it is about half as large again as the divider's.

With the reference-side input of every comparator 1.5 times as wide (the planted fault sa_input_mismatch), the six rows that match read a mismatch at tt and at ff_cold (6 wrong answers each, match margins printed as 128 and 144 mV) and none at ss_hot, so sense_corners catches it. The offset acts while the tail draws its kick from both inputs, where the margins do not see it.

## Energy, leakage and area

| Figure | Limit | Value | Row |
|---|---|---|---|
| search energy at tt, 8 of 16 key bits changed (fJ a bit) | 150 | 388 | search_energy, missed |
| the same, no key bit changed / every key bit changed | | 356 / 455 | energy_none, energy_all |
| standby leakage at 27 C, tt / ss / ff process (nA) | 100 | 0.31 / 0.04 / 3.76 | standby_leakage |
| area (um2) | goal 20,000 | 64,905 (315.53 x 205.7 um) | goal_macro_area, stretch |

The energy bench integrates the whole macro's supply from the CH edge of one search to the next, 99.2 pJ for 256 bits, with every row mismatching in one bit of its first segment and holding X in the columns whose key changes. The word's own supply took 213 fJ a bit in the word's bench, mostly the comparator's X and OUT nodes (see the word's energy below), and the macro adds its CH buffer of 60 and 120 um, the SE driver of 24 fingers and the column drivers. No saving was tried in this issue.

Leakage is measured with EN, CH, SH, SL and every word line low and the array holding X. The latches of the reference cells have no names in the extracted netlist, because LVS cannot tell the four cells of a reference segment apart, so the bench cannot set them. The operating point leaves them at their trip point, and the bench lets them fall to a side for 18 ns before it averages the supply current over 2 ns.

The area misses its goal by more than three times and exceeds a synthesised 16 x 16 TCAM in the same kit (about 45,800 um2). Each row is two cell rows tall because of its sense amplifier, so about 13,600 um2 over the cells is empty, and the control corner takes 7,300 um2, most of it the VREF generator's decoupling.

## Benches of the macro

The benches are written by benches/array_decks.py, and tests/test_array.py holds the committed decks equal to its output. Each deck drives the macro's pins alone, through its own CH buffer, column drivers, replica and VREF generator. CH is driven by an inverter of kit devices (8 um NMOS, 16 um PMOS) on a supply of its own, so that the energy benches leave it out, every MATCH carries 20 fF, and the other pins have ideal sources with 50 ps edges. Every run starts from the operating point with the CH pin (except in the wake deck, see below), QA and QB of every cell, the segments, link outputs, REF and the comparators' nodes held by .ic, and with EN low, so that the replica's word lines write its cells. MG of every row, the replica's MGR and the replica's CO are left to the operating point, which charges a row's match ground through a mismatching cell as a long precharge does. The replica's MGR charges only after EN rises, so it is the second search of the search bench, after the minimum CH-low time, that finds MGR charged. ngspice spends time on every held node in each iteration of the operating point, so the other nodes of the cells are left to it. With the CH pin left free the operating point of the decision deck at tt fell into gmin stepping and took about 11 minutes, and with all six nodes of each cell held each iteration took about 8.5 s against 2.9 (ngspice runs of the deck to 2 ps). The wake deck starts from standby and leaves the pin free: held, its run at tt stopped 0.59 ns in with a time step too small at the pin, and free it passed (scratch runs). EN rises 50 ps into the run, VREF is held at its level through the operating point, and the first event comes at least 0.95 ns later. The decks print every 20 ps with steps of at most 100 ps. On the decision bench at tt this moved the match margin from 87.3 to 87.8 mV against steps of at most 20 ps, on an earlier build, and took 3.9 minutes instead of 5.7.

| Bench | What it runs | Rows |
|---|---|---|
| search | from a long precharge with bit 0 of the key held at 1, the rest of the key (all ones) set 1 ns before CH. Rows 0 and 15 mismatch in bit 0, row 1 in bits 0 and 1, row 2 in every bit, row 3 in bit 15, row 4 matches, the rest mismatch in one bit of their first segment. Then CH low for exactly 6 ns and a second search with bit 1 at 0, in which row 4 mismatches in bit 1 and rows 5, 9 and 13 match. Each delay is the slower of the two searches | search_delay, search_delay_match, search_answers, the trends and stages |
| decision | searches P, then CH low for exactly 6 ns and K set 1 ns before CH rises. A third of the rows match K after mismatching P, a third mismatch K in bit 0 with the key changed in precharge, a third in bit 1 with the key held | sense_decision, sense_corners, decision_match_margin, decision_miss_steps, with 40-sample forms |
| energy, energy_none, energy_all | searches A, B and A, the window from CH rising for B to CH rising for A | search_energy and its stretch rows |
| write | rows 15 and 0 written from QA = QB = 1 with CH low, each with WLA and WLB and then WLB alone | write_settle, write_values, write_neighbours |
| standby | every pin low, 20 ns | standby_leakage |
| wake | from standby with VREF and every REF at 0 V, EN rising and CH 700 ns later. Even rows match and odd rows mismatch in one bit | wake_answers |

### Run times

An extracted macro run spends about 37 s expanding and parsing its flattened deck (1.1 million lines, 61,886 equations), and then its operating point dominates: each iteration with the deck's .ic nodes held takes about 2.9 s, against about 0.07 s for an iteration of the transient. The decision deck at tt took 41 iterations and 147 s in all to 2 ps (ngspice's rusage, run by hand on the deck that signoff wrote).

| Bench | Simulated (ns) | Runs in CI |
|---|---|---|
| search | 15.4 | 3, and 3 more for long_pulldown |
| decision | 15 | 43, and 3 more for sa_input_mismatch |
| energy, energy_none, energy_all | 21.2 | 3 |
| write | 10.3 | 3 |
| standby | 20 | 3 |
| wake | 704 | 3 |

In the CI run above, on 8 cores with 24 jobs for the macro, the spec check took 3887 s and the faults check 497 s, and all five faults were caught. In the CI run at 32c8930 (2026-12-25), where the mlsa and primitives configurations ran beside the macro with 8 jobs each, the macro's spec check took 4306 s and its faults check 426 s, mlsa's spec check 3066 s, and the whole CI run 5422 s (see signoff/pending, plan:ci_time).

## The word

The macro's rows are this word, built as tcam_word16 and tcam_replica16 and signed off as cells of the same configuration. The figures of this section come from the word's own benches (benches/word_decks.py) in the sign-off run of the word at main 076675a, with kit devices standing in for the CH buffer, the column drivers and the other rows. Those benches left the sign-off configuration when the macro's benches replaced them, except word_capacitance and word_held, and they are kept as characterisation decks.

One word of the search path is built as a single row on the cell's pitch (tcam_word16, with its replica tcam_replica16). The row starts with tcam_link_first, and then each segment's four cells are followed by a tcam_link, so that the row reads link, four cells, link, four cells and so on. After the last segment comes the sense amplifier in its row form, and beyond it the reference segment (see below). Each cell's MS ends on MG, one line of the whole row, and every link holds a footer from MG to VSS on CH. A link between two segments also holds the precharge PMOS of the segment on its right, the inverter of the segment on its left, and the reset NMOS that discharges the right segment onto MG when that inverter's output (OUT) rises. The reset devices are not gated during precharge (see below).

| Device | Field | Width (um) | Chosen for |
|---|---|---|---|
| precharge PMOS (MP) | precharge_w | 0.6 | restores the last segment with the node table's load in 2.7 ns at ss_hot |
| inverter PMOS (MIP) | inverter_p_w | 2.4 | links 2 to 4 in about 150 ps at ss_hot in the macro, so that a word whose key was held falls well before SE |
| inverter NMOS (MIN) | inverter_n_w | 0.3 | a high trip point, so OUT rises early in the fall |
| reset NMOS (MR) | reset_w | 1.8 | the link delay against the energy of the OUT swing |
| footer NMOS (MF) | footer_w | 2.4 | clears MG, which a mismatching cell charges in precharge, within the first segment's budget |
| cell pull-down (MS) | ms_w | 0.3 | the first segment meets its budget at the minimum width |

The first sizes (inverter PMOS 1.8 um, reset and footer 1.2 um) came from schematic runs at ss_hot and tt with the node table's budget loads added as lumped capacitors (15 fF on each segment, 1.2 fF of wiring a cell on MG). The macro's search bench, which starts from a long precharge with MG charged by a held key, took them to the sizes above. In scratch `signoff sim` runs of that bench on the extracted macro at ss_hot, links 2 to 4 went from 190, 185 and 164 ps to 154, 146 and 115 ps, and the first segment of a word whose key was held from 422 to 367 ps. The figures of this section from the word's own benches were taken with the first sizes.

The link is drawn with every device turned a quarter turn, so that its fingers run along the row between a rail and the VDD strip, which lets any width in the fields' range be drawn. At the default sizes tcam_link is 9.695 um wide and tcam_link_first 6.725 um, against 7.66 um for a cell, so the cells and links of the 16-bit row take 158.37 um. Most of a link's width is fixed cost (its well tap and the buried-layer spacing, and the 0.62 um gaps between its well and its NMOS). Each segment's Metal3 line runs straight into the link on its left to the precharge and reset drains and into the link on its right to the inverter's gates, MG and CH pass through on their own tracks, and the link ties the row's two VSS rails together.

### Reference segment and sense amplifier

The sense amplifier (MatchLineSA with 2 um input fingers sized for 30 mV, reference external) sits in the row right after the last segment. It is the specification's example at its default target of 30 mV. A 20 mV comparator is too slow for the search (Match-line sense amplifier and VREF generator, Speed against offset). It is two cell rows tall, its lower edge on the row's, and the last segment's line enters its left edge on the ML track. REF enters its right edge on the same track from the reference segment, which is a mirror image of the last segment. It holds four cells placed mirrored in x, so that the cells next to the amplifier come first, and then tcam_link_ref, also mirrored, which ends the row.

tcam_link_ref is tcam_link drawn with other nets. Its REF side (the precharge and reset drains, their risers and tracks, and the Metal3 line) has exactly the shapes of a link's ML side. Its precharge device charges REF from VREF, which also feeds its PMOS well, the inverter's PMOS source and the inverter's input, so OUT stays low and the reset device stays off. The VDD strip is therefore cut just past the precharge device, and the part beyond it stays VDD for the reference cells. The link ties MG, WLA and WLB of the reference cells to VSS on its strap, and the word ties their SH and SL columns to the VSS rail below them, so their pull-downs stay off. VREF leaves the link on Metal4 at the row's right edge. We kept the inverter, tied off, rather than drop it, because its OUT track and the reset device's gate sit beside REF's tracks just as in tcam_link.

SE, VREF and MATCH leave the word on Metal4 at its right edge. SE and MATCH climb from the amplifier's Metal3 pins with a Via3 and keep their pins' heights where CH and VREF leave room. CH runs across the whole row on Metal4, over the amplifier as well.

| Part | Length (um) |
|---|---|
| cells and links | 158.370 |
| sense amplifier, row form | 37.790 |
| four reference cells | 30.640 |
| tcam_link_ref | 9.695 |
| tcam_word16, 10.76 um tall | 236.495 (2544.7 um2) |
| tcam_timing | 29.610 |
| tcam_replica16, 5.38 um tall, its links 0.46 um longer for the 4 um footers | 190.395 (1024.3 um2) |

The word command prints these areas. signoff's LVS gives 2697.5 um2 for tcam_word16 and 1150.4 um2 for tcam_replica16, because it counts the rails and implants that stand past the boundary.

### Replica timing

The replica is a row of the same cells and links as a word, and it ends in tcam_timing where a word has its sense amplifier and reference segment. The word's benches tie every column but the first to VSS and drive SH0 over a stored 0 (the macro ties them as The replica row describes), so the replica's first segment mismatches in every search and its chain falls as a word's does with a mismatch in bit 0.

SE is made from the inverter output of one of the replica's links, which the tap field selects (link 1 by default, any link from 1 to one less than the segments). We take it early because SE from the last segment came far too late. In a schematic run the mismatching line was already at 0 V when SE fired, after links 2 to 4 and three more gates. The segments after the tap still fall in every search, but nothing waits for them.

The tap link is tcam_link_tap, which is tcam_link with a Via3 on its OUT track over the reset device's gate riser and a Metal4 jog from there up to the TAP track. Its OUT is a port, and the replica names that net TAP, so a bench probes it as xrep.tap. The other links keep OUT as an inner net. The replica carries TAP on Metal4 over the cells and links from the tap link's right edge to the left edge of tcam_timing.

| Metal4 track | y (um) | Runs |
|---|---|---|
| CH | 2.25 to 2.45 | across the whole row |
| SE | 3.0 to 3.2 | from the driver's drains to the right edge |
| TAP | 3.41 to 3.61 | from the tap link to the timing cell's buffer |

TAP keeps a full track from SE and almost a micron from CH. The link's inverter holds TAP low through a 0.3 um NMOS while CH rises, so we kept it away from CH rather than run it at the minimum space on the OUT track's height.

tcam_timing holds two inverters, TAP to SEB and SEB to SE.

| Device | Field | Default | Purpose |
|---|---|---|---|
| buffer (MBN, MBP) | nf_buffer | 3 x 1 um, PMOS twice | TAP to SEB, a light load on TAP |
| SE driver (MSN, MSP) | nf_driver | 12 x 1 um, PMOS twice | SE; up to 64 fingers for the tails of sixteen amplifiers |

The fields' unit width is w (1 um). The cell is drawn like the links, with its PMOS in one well on the VDD strip and its NMOS in the upper lane. SEB, SE and TAP run on Metal3 tracks between the lanes, at the VDD strip and one and two tracks above it. TAP comes in on Metal4 at the left edge and drops onto its Metal3 track over the buffer PMOS's gate riser, and SE leaves on Metal4 at the right edge. The cell has nothing on the ML track, so the replica's last segment ends at its last cell. A PMOS wider than 32 um is drawn in pieces with fingers of at most 16 um, and a well tap goes in wherever a piece would end more than 18 um from the last tap, which keeps LU.a (20 um). At the defaults the tap at the left edge is enough, and the cell is 29.61 um long.

### How the benches drive the word

The benches are written by benches/word_decks.py, and tests/test_word.py holds the committed decks equal to its output. The key is set on SH and SL 1 ns before the CH pin rises, during precharge, and held while CH is high. The column drivers are plain buffers of kit devices with no CH input, and the CH buffer is two kit inverters (24 um over 48 um last). Kit devices on CH, SE and every column line stand for the other rows. The replica's SH0 is low during precharge and rises with the key, so that its mismatching cell sees the slow case of a key changed in precharge.

Every deck starts from a full state of the word: the latches, CO and the hold node of every cell, each segment and link output, MG, REF and the comparator's latches. We do not start with uic. The kit's PSP devices then begin without their gate charge, and every gate node jumps in the first step (ML0 read 0.77 V instead of 3.3 V at the first point). Instead the operating point is solved with these nodes held by .ic, which also settles the nodes they drive. A deck starts either in precharge (word_delay, with the global mask as the previous key, so MG starts at VSS exactly) or at the end of a search with CH and SE high (word_decision, word_energy and word_held).

| Bench | What it runs |
|---|---|
| word_delay | four words mismatching in bit 0, bits 0 and 1, every bit and bit 15, and one matching word whose MATCH rises, searched 1 ns after the key is set |
| word_decision | a matching word whose segments were discharged by the previous search, a word that matched the previous search and mismatches in bit 0 (key changed in precharge), and a word that mismatches in bit 1 with its key held since the search before, CH low for exactly the minimum time |
| word_energy | one search of a word mismatching in bit 0, 8 of the 16 key bits changed in the precharge after it |
| word_energy_none, word_energy_all | the same with no key bit and with every key bit changed |
| word_held | a mismatching key held through the precharge and into the next search, at ff_cold, for the device voltages |
| word_capacitance | AC on each segment, REF, MG, the link outputs, the comparator's nodes, CH, SE and a column at their precharge levels, CH high, every cell matching |

The margins are read as SE rises through a tenth of VDD, below the tail's threshold at every corner, so that they are the inputs the comparator starts from. At SE's 50% point the tail has already drawn its kick from both inputs.

Every figure below is from `signoff run signoff/tcam16x16.toml` on main with the replica tap merged (2026-12-24), on the extracted word, unless it says otherwise.

### Delay budget at ss_hot

The stages follow the chain from the 50% point of the stage before. The first segment runs from CH at the word to the first link's OUT rising, so that the footers' clearing of MG is inside it. Links 2 and 3 run from one OUT to the next, and link 4 from the last OUT to the last segment's fall. SE is a separate branch: the replica's TAP trails the word's first OUT by the replica lag, and the buffer and driver make SE from it. The comparator runs from SE to the hold latch's QB and the MATCH driver from QB to the pin.

| Stage at ss_hot | Budget (ps) | Extracted (ps) |
|---|---|---|
| CH buffer (stand-in) | 400 | 434 |
| footers clear MG, first segment through its inverter | 600 (our row 550) | 299 |
| link 2 | 200 | 183 |
| link 3 | 200 | 179 |
| link 4 | 200 (our row) | 159 |
| replica lag, the word's first OUT to TAP | | 170 |
| SE buffer, TAP to SEB | | 219 |
| SE driver, SEB to SE | | 293 |
| link 4 and SE, together | 150 | 512 from TAP |
| comparator, SE to QB | 200 | 1203 |
| MATCH driver | 350 | 169 |
| total, CH pin to MATCH falling | 2100 (row 3000) | 2786 |
| MATCH rising after a full match | 2100 (row 3000) | 2479 |

The search path has two branches after the first link. The segment chain reaches the last segment's 50% point 1.25 ns after the CH pin, while SE comes 1.42 ns after it, because SE is taken from the first link and not from the last segment. When SE starts to rise the mismatching line is already 13.8 steps below REF at ss_hot (word_miss_steps). The chain is therefore off the critical path, and the comparator is on it: it takes 1.20 ns at ss_hot against its 200 ps share, because a 30 mV comparator needs long latch devices and its outputs carry 45 fF each. The match path's comparator takes 0.90 ns and its driver 0.16 ns. The search meets 3 ns with 214 ps in hand at ss_hot and misses the architecture's 2.1 ns aim.

| Stage, extracted (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| first segment through its inverter | 209 | 299 | 153 |
| link 2 | 117 | 183 | 82 |
| link 3 | 115 | 179 | 81 |
| link 4 | 102 | 159 | 73 |
| replica lag | 130 | 170 | 97 |
| SE buffer and driver | 336 | 512 | 242 |
| comparator | 740 | 1203 | 493 |
| CH pin to MATCH falling | 1830 | 2786 | 1302 |
| CH pin to MATCH rising after a match | 1641 | 2479 | 1175 |

### Trends

CH to the 50% fall of the last segment, in ns, extracted:

| Mismatching bits | tt | ss_hot | ff_cold |
|---|---|---|---|
| one, first segment | 0.86 | 1.25 | 0.64 |
| two, first segment | 0.81 | 1.18 | 0.60 |
| every bit | 0.49 | 0.71 | 0.37 |
| one, last segment | 0.59 | 0.82 | 0.46 |

The delay falls with more mismatching bits, and a mismatch in the last segment is faster than one in the first, as in the paper. MATCH itself moves only at SE, so these are the trends of the segment chain.

### Node capacitances

The word_capacitance bench holds each node at its precharge level with a source and takes C from the imaginary part of the source's current at 10 MHz. The figures move by less than 1% with the corner, and the table gives tt. The schematic column is from `signoff sim signoff/tcam16x16.toml word_capacitance --schematic --samples 0 --corner tt` on the 20 mV comparator and is not repeated for the 30 mV one.

| Node | Budget | Schematic (fF) | Extracted (fF) |
|---|---|---|---|
| segment 1 (ML0) | at most 15 fF | 3.7 | 9.0 |
| segments 2 and 3 (ML1, ML2) | at most 15 fF | 4.1 | 11.0 |
| segment 4 (ML3), with the comparator's input | at most 15 fF | 14.3 | 25.2 |
| MG, the whole row, footers on | about 1.5 fF a cell | 11.9 (0.75 a cell) | 54.9 (3.4 a cell) |
| REF, the reference segment | ML3 within 2% | 14.4 (0.3% above ML3) | 24.7 (1.9% below ML3) |

MG runs on its own Metal3 line between WLB and the cell's SH jog, clear of the match line. Its first place, beside ML, coupled 4.0 to 4.6 fF into each segment, and when the footers cleared MG at the start of a search that dropped a matching last segment by about 100 mV at ss_hot, the whole reference step. Now each segment couples 0.29 to 0.47 fF to MG, most of it inside the links. MG itself is still more than twice its budget, because 16.4 fF of its 44.6 fF of wiring couple to WLB, which is quiet during a search.

The energy's hand calculation below uses these nodes too.

| Node, extracted at tt | fF |
|---|---|
| each link's OUT | 5.0 |
| comparator X1, X2 | 24.3, 24.2 |
| comparator OUTN, OUTP | 44.6, 45.2 |
| comparator common source T | 18.0 |
| buffer outputs SN, SP | 14.4, 13.5 |
| CH, one word | 49.6 |
| SE, one word | 33.0 |
| one column line, one cell with its wire | 7.7 |

The last segment carries 14 fF more than segments 2 and 3, which is the comparator's input device and its ML wiring inside the amplifier, and it misses the 15 fF budget. REF is 1.9% below it, just inside the 2% row (word_ref_match).

We checked segment 2 once by hand against build/extracted/tcam_word16.spice (`signoff extract signoff/tcam16x16.toml tcam_word16`). The capacitors on ml1 add up to 7.95 fF (2.30 fF to WLA, 2.14 fF to VSS, 0.69 fF to CH, 0.68 fF to the next link's OUT, 0.47 fF to MG). Its devices add about 4.5 fF by hand from the kit's junction, overlap and oxide parameters, of which the inverter's PMOS gate near flat band is the uncertain part (1.6 to 3.6 fF). The hand figure of 12.5 fF (11.5 to 13.5) is 13% above the bench's 11.0 fF.

REF's wiring in the extracted word adds up to 15.77 fF against 16.38 fF on ML3. The amplifier's row form accounts for almost all of the gap, because its own REF input carries 9.24 fF of wiring against 9.77 fF on its ML input (extracted alone). Outside the amplifier the two lines differ by 0.09 fF. REF thus sits close to the 2% limit, and any further asymmetry in the amplifier's inputs will take it past. ML3 and REF couple 0.31 fF to each other, and SE couples 0.11 fF into ML3 and 0.06 fF into REF.

MG holds 83 fC at tt, 59 fC at ss_hot and 107 fC at ff_cold when the CH pin rises in word_delay (its level times its floating capacitance, word_mg_charge). After a mismatching search with the key held it stands at 2.61 V at ff_cold.

### Decision and the minimum CH-low time

The minimum CH-low time stays at 6 ns. A discharged last segment is back within a tenth of the VREF step of VDD 1.63 ns after CH falls at tt, 2.51 ns at ss_hot and 1.17 ns at ff_cold (word_restore), so it could come down. We have not lowered it in this issue, because the comparator's kick and the REF recharge were not yet run with VREF from its generator.

The reference step stays at VDD/33 (100 mV at tt). The match margin at SE must be at least 1.5 times the comparator's measured 3-sigma offset, 1.5 times 28.1 mV (mlsa_offset over 40 samples, sigma 9.38 mV in the design run and 9.20 mV in the sign-off run), so word_match_margin holds 43 mV. That offset leaves out the shift of the comparator's flip point with its previous answer. The mismatch margin must stay at least three steps (word_miss_steps). With the step at 100 mV the matching line keeps 66 to 77 mV, and the mismatching line is 13 to 16 steps below REF, so both rules hold with room, and a larger step would only slow the precharge's restore against it.

| Figure, extracted | tt | ss_hot | ff_cold |
|---|---|---|---|
| wrong outputs | 0 | 0 | 0 |
| match margin at SE (mV) | 71 | 66 | 77 |
| mismatch margin at SE, smaller of the two keys (steps) | 15.2 | 13.8 | 16.3 |
| mismatch margin with the key held (mV) | 1522 | 1238 | 1794 |
| line excursion in the 0.3 ns after SE (mV) | -1380 | -810 | -1837 |
| REF excursion in the same time (mV) | -1356 | -788 | -1832 |
| residue when CH rises (mV) | -0.2 | -0.5 | -0.1 |

Over 40 mismatch samples at tt no output was wrong (word_decision_mismatch). The match margin ranged from 69.2 to 72.0 mV and the mismatch margin from 12.8 to 16.6 steps. The word whose key changed in precharge is the one that limits the mismatch margin, as the review expected.

Note that the margins at SE do not see the comparator's offset, which acts while the tail draws its kick of more than a volt from both inputs. The planted fault shows how strongly it acts. With the reference-side input 1.25 times as wide the matching word read a mismatch at tt and ss_hot, and at 1.5 times at every corner, while its printed match margin rose to 74 to 94 mV. The line-side input 1.5 times as wide gave no wrong answer, because it favours a match and the mismatch margin is over 12 steps. These runs were made with `signoff sim ... word_decision --samples 0` on patched copies of the final word.

### Energy

word_energy gives 287 fJ a bit at tt against 150. The bench integrates three supplies from the CH edge that starts the search to the next one: the word's own (3404 fJ), the column drivers (5352 fJ for 16 rows) and the control parts, which are the CH buffer, the SE driver, the replica and the stand-in loads of the other 15 rows (13564 fJ for 16 rows). The shared parts count one sixteenth each, so a bit costs (3404 + (5352 + 13564)/16)/16 fJ. VREF's charge over the window is below 0.2 fJ, because the kick that SE takes from REF comes back when SE falls. With no key bit changed the search costs 266 fJ a bit and with every bit changed 342 fJ a bit (word_energy_none, word_energy_all).

| Part | Budget (fJ a bit) | Extracted at tt (fJ a bit) |
|---|---|---|
| segments, MG and their precharge | 45 | 61 by hand (segments 38, MG 23) |
| link inverters | 10 | 10 by hand |
| sense amplifier, reference segment and MATCH | 34 | 91 by hand |
| the rest of the word's own supply, by difference | | 50 |
| word's own supply, measured | | 213 |
| search lines and column drivers, 8 of 16 key bits changing | 22 | 21 |
| CH, SE, replica and VREF | 26 | 53 |
| total | 150 | 287 |

The comparator is the largest miss. Sized for 30 mV its latch NMOS are 4 fingers of 1.9 um at 0.96 um, and each output node carries 45 fF, so one decision swings about 160 fF of X and OUT nodes. The CH and SE nets of a row carry 50 and 33 fF (the CH wire runs the whole 232 um row on Metal4), and the CH buffer and SE driver of the bench charge sixteen of each. The link devices were sized to the energy split and hold their share.

#### Hand calculation

Each switching node's energy is C VDD squared when it swings fully and C VDD times its swing when it swings part of the way, with the capacitances of the node table above at tt (VDD 3.3 V) and the swings of the energy search read from a scratch run of word_energy with the comparator's nodes probed.

| Node | C (fF) | Swing | Energy (fJ) |
|---|---|---|---|
| ML0 to ML2 | 30.9 | 3.3 V | 337 |
| ML3 | 25.2 | 3.3 V | 274 |
| MG, charged in precharge | 54.9 | 2.04 V, from VDD | 369 |
| link outputs OUT1 to OUT3 | 15.1 | 3.3 V | 165 |
| X1 and X2 | 48.5 | 3.3 V | 529 |
| OUTP | 45.2 | 3.3 V | 492 |
| OUTN, its dip before it recovers | 44.6 | 1.01 V | 149 |
| common source T | 18.0 | 2.44 V, from VDD | 145 |
| SP | 13.5 | 3.3 V | 147 |
| REF | 24.7 | comes back when SE falls | 0 |
| word's own supply | | | 2607 |
| column lines, 8 rising, each 7.7 fF of the word, 18 fF of stand-in diffusion and 11 fF of driver drain | 37 | 3.3 V | 3220 |
| column drivers' inner nodes, 8 rising, 31 fF each | 31 | 3.3 V | 2700 |
| CH net: 50 fF for the word, 40 fF for the replica, 288 fF of stand-in gates and 65 fF of driver drain | 443 | 3.3 V | 4824 |
| CH buffer's inner node | 165 | 3.3 V | 1797 |
| SE net: 33 fF for the word, 256 fF of stand-in gates, 37 fF of driver drain and wire | 326 | 3.3 V | 3550 |
| SEB and TAP | 118 | 3.3 V | 1285 |
| replica's segments, OUT and MG | 54 and 55 | 3.3 V and 2.0 V | 955 |

The shared parts add (5920 + 12411)/16 = 1146 fJ to the word's 2607 fJ, and the hand figure is (2607 + 1146)/16 = 235 fJ a bit, 18% below the bench's 287 fJ. By parts the hand calculation finds 77% of the word's own supply (2607 against 3404 fJ), 111% of the columns and 92% of the control parts. The word's remainder, about 800 fJ, is current that C V squared does not count: the crowbar of the link inverters and of the comparator's buffers on slow edges, and of the comparator itself while SE falls. The stand-in loads of the bench have no extracted capacitance, so their gates are taken at 4.74 fF per um2 and their drains at about 0.9 fF per um of width.

### Reset devices in precharge

The reset devices are not gated. We tried a series NMOS on CH between each reset device and MG (the cheapest gate, one device a link), on the schematic with and without the budget loads.

| Figure | Ungated | Gated, 1.2 um | Gated, reset and gate 1.8 um |
|---|---|---|---|
| MG when CH rises, held key, ss_hot (V) | 1.99 | 1.99 | 1.98 |
| first segment, held key, ss_hot (ps) | 148 | 149 | 163 |
| links 2, 3, 4, held key, ss_hot (ps) | 93, 90, 81 | 121, 114, 132 | 113, 107, 103 |
| the same with budget loads (ps) | 168, 162, 144 | 216, 212, 232 | 186, 183, 174 |
| energy at tt, CH low 3.5 ns (fJ a bit) | 350.8 | 354.5 | 366.6 |

Gating does take the reset devices' charge off MG: in the replica, whose key is released while CH is low, MG stood at 0.91 V when the key returned without the gate and 0.25 V below VSS with it. But a mismatching cell lifts MG to about CO less a threshold through its own MS within the 1 ns of key setup (1.83 V at ss_hot for a word that matched the previous search), so MG is as high at the CH edge either way. The gate only adds CH load and series resistance.

### Device voltages

The ff_cold runs print the largest terminal-to-terminal voltage of every device of the mismatching cell and of the word's links (device_v, with cell_v, link_v and the pairs named in the review). CO stays within its search line with the PMOS beside each pass device. With the key held through precharge (word_held) the cell's largest voltage is 3.69 V, and 3.89 V over the decision bench, where the key edges of the stand-in drivers add about 0.3 V across a pass device.

The links' largest is between a segment line and its link's OUT, 4.24 V in word_held and 4.42 V in word_decision, against 4.0 V. It is the last link (ML3 against OUT of XL3). When SE falls, the comparator's common source recharges and its input device pulls the floating last segment up with it. A scratch run of word_held at ff_cold with the links' pairs printed put ML3 at 4.24 V, 1.78 ns into the run, while OUT stays near VSS, and the energy search at tt saw ML3 reach 3.82 V, 0.5 V above VDD. Both rows stand in signoff/pending.

| Figure at ff_cold, extracted (V) | word_held | word_decision | word_delay |
|---|---|---|---|
| device_v | 4.24 | 4.42 | 3.83 |
| cell_v | 3.69 | 3.89 | |
| link_v | 4.24 | 4.42 | |
| replica, key tied (word_held) | 3.84 | | |

## Verification

The rows are those of the architecture's Verification section, on the extracted tcam16x16, and the benches above run them. The cells the macro is built from (tcam_cell, the links, the timing cell, the word and the replica, the column drivers and the control corner) are checked in the same configuration for DRC, LVS and LEF. The planted faults of the macro are:

| Fault | Planted as | Caught by |
|---|---|---|
| sa_input_mismatch | the reference-side input of every comparator 1.5 times as wide | sense_corners. The offset is the same in every sample, so the fault is run at the corners and not in the 40 samples |
| long_pulldown | MS 1.35 um long in every cell, the replica's too | search_delay: 3.54 ns at ss_hot, every answer right |
| open_segment_link | the Metal3 segment line under the MLP label cut out of the word's middle link in the built GDS | lvs |

The pattern row, the behavioural Verilog, the Liberty model and the crossings configuration are not built yet (signoff/pending).
