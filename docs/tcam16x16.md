# tcam16x16 macro

The tcam16x16 macro is not built yet. This page states what it must do, and every rule on it is a requirement on the design still to be built. The ternary cell (tcam_cell) and one word of the search path (see One word) exist today, and the figures below that were measured come from that word, not from the macro.

The macro is a ternary CAM of 16 words of 16 bits in the 3.3 V thick-oxide domain of SG13G2. Each bit is one tcam_cell, which stores two latch bits (QA and QB) and pulls its word's match line low through a single device (MS) when the searched value differs from the stored one. A word's match line is split into four segments of four cells, chained so that a mismatch in any segment discharges the last one. At the end of each word a clocked comparator compares the last segment with a reference (VREF) when SE fires. SE comes from a replica word beside the array, so it tracks the cells and the segment chain. Column drivers below the array drive the SH and SL lines of every column, and the control corner holds the CH buffer, the SE margin delay and the VREF generator.

## Pins

| Pin | Direction | Function |
|---|---|---|
| SH[15:0], SL[15:0] | in | key and write data of each column (see Encoding). The key is set at least the setup time before CH rises and held while CH is high |
| WLA[15:0], WLB[15:0] | in | word lines of latches A and B, high only while CH is low |
| CH | in | precharge, active low. Its rising edge starts a search |
| EN | in | enables VREF and the sense amplifiers, low in standby |
| MATCH[15:0] | out | search result, high on match, held until the next search |
| VDD, VSS | supply | 3.3 V domain |

## Encoding

| Value | Stored QA, QB | Searched SH, SL |
|---|---|---|
| 0 | 0, 1 | 0, 1 |
| 1 | 1, 0 | 1, 0 |
| X | 0, 0 (local mask) | 0, 0 (global mask) |

A stored X matches every search, and a searched X matches every word. The state QA = QB = 1 shorts SH to SL inside the cell and is never written.

## Search

While CH is low every match-line segment is precharged to VDD and the footers in the segment links are off, so the row's match ground MG floats. The key is set on the SH and SL pins during this time, at least the setup time (1 ns) before CH rises. The column drivers are plain buffers, so the key reaches the columns as soon as it is set. A cell that mismatches the key turns its MS on, but with MG floating it only lifts MG to about CO less a threshold and cannot discharge its segment. The rising edge of CH turns the precharge off and the footers on, MG returns to VSS, and every mismatching cell discharges its segment. The key is held while CH is high. The replica word fires SE from an early link of its own segment chain, and each comparator latches its decision onto MATCH.

The search delay is taken from CH rising through 50% to MATCH crossing 50%, with one mismatching bit in the first segment.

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

Each column driver must overpower the 16 latches of its column at once, and in the first phase also carry the SH to SL current of every cell in its column that came up as QA = QB = 1.

## Standby and wake-up

Standby is EN, CH, SH, SL and every word line low. CH low keeps every segment precharged, so the segment inverters see full-rail inputs, and SH and SL low keep every MS off. EN low switches off VREF and the sense amplifiers. We do not allow CH to be parked high in standby. The first segments of matching words would then float at VDD, drift toward mid-rail on leakage over milliseconds, and leave their inverters conducting.

VREF is decoupled and starts from its discharged level when EN rises. A search started before it has settled can read a mismatching word as a match, so CH must stay low for a wake-up time after EN rises. That time is not known yet. It will be set by a bench that searches from a settled standby state at every corner.

## Operating rules

| Rule | Requirement | Flagged by the behavioural Verilog |
|---|---|---|
| Key setup and hold | SH and SL carry the key at least the setup time (1 ns) before CH rises and do not change while CH is high | a change of SH or SL while CH is high |
| Write with CH low | WLA and WLB are high only while CH is low. They rise after SH and SL carry the write data and fall before SH and SL change | a word line high while CH is high |
| Write sequence | A word is written as in the write table, its two pulses in two consecutive CH-low phases | QA = QB = 1 in any cell |
| Write after power-up | Every word is written before its MATCH output is used | every cell starts unknown, so an unwritten word gives MATCH = X |
| Standby | EN, CH, SH, SL and every word line low | EN low with CH high |
| Wake-up | CH rises no sooner than the wake-up time after EN rises | |

## One word

One word of the search path is built as a single row on the cell's pitch (tcam_word16, with its replica tcam_replica16). The row starts with tcam_link_first, and then each segment's four cells are followed by a tcam_link, so that the row reads link, four cells, link, four cells and so on. After the last segment comes the sense amplifier in its row form, and beyond it the reference segment (see below). Each cell's MS ends on MG, one line of the whole row, and every link holds a footer from MG to VSS on CH. A link between two segments also holds the precharge PMOS of the segment on its right, the inverter of the segment on its left, and the reset NMOS that discharges the right segment onto MG when that inverter's output (OUT) rises. The reset devices are not gated during precharge (see below).

| Device | Field | Width (um) | Chosen for |
|---|---|---|---|
| precharge PMOS (MP) | precharge_w | 0.6 | restores the last segment with the node table's load in 2.7 ns at ss_hot |
| inverter PMOS (MIP) | inverter_p_w | 1.8 | each link within 200 ps at ss_hot with about 16% in hand on a 15 fF segment |
| inverter NMOS (MIN) | inverter_n_w | 0.3 | a high trip point, so OUT rises early in the fall |
| reset NMOS (MR) | reset_w | 1.2 | the link delay against the energy of the OUT swing |
| footer NMOS (MF) | footer_w | 1.2 | clears MG within the first segment's budget |
| cell pull-down (MS) | ms_w | 0.3 | the first segment meets its budget at the minimum width |

The sizes come from schematic runs at ss_hot and tt with the node table's budget loads added as lumped capacitors (15 fF on each segment, 1.2 fF of wiring a cell on MG). There the first segment took 382 ps after a mismatching search with the key held, and the links 168, 162 and 144 ps. Wider devices bought little, because the energy of the row is almost all in the old sense amplifier and reference segment. A reset device of 1.8 um, for example, took links 2 and 3 on the extracted word from 194 and 189 ps to 174 and 170 ps at ss_hot and cost 5.9 fJ a bit at tt, in a run before MG was moved off the match line.

The link is drawn with every device turned a quarter turn, so that its fingers run along the row between a rail and the VDD strip, which lets any width in the fields' range be drawn. At the default sizes tcam_link is 8.775 um wide and tcam_link_first 6.125 um, against 7.66 um for a cell, so the cells and links of the 16-bit row take 155.0 um. Most of a link's width is fixed cost (its well tap and the buried-layer spacing, and the 0.62 um gaps between its well and its NMOS). Each segment's Metal3 line runs straight into the link on its left to the precharge and reset drains and into the link on its right to the inverter's gates, MG and CH pass through on their own tracks, and the link ties the row's two VSS rails together.

### Reference segment and sense amplifier

The sense amplifier (MatchLineSA with 2 um input fingers, reference external) sits in the row right after the last segment. It is two cell rows tall, its lower edge on the row's, and the last segment's line enters its left edge on the ML track. REF enters its right edge on the same track from the reference segment, which is a mirror image of the last segment. It holds four cells placed mirrored in x, so that the cells next to the amplifier come first, and then tcam_link_ref, also mirrored, which ends the row.

tcam_link_ref is tcam_link drawn with other nets. Its REF side (the precharge and reset drains, their risers and tracks, and the Metal3 line) has exactly the shapes of a link's ML side. Its precharge device charges REF from VREF, which also feeds its PMOS well, the inverter's PMOS source and the inverter's input, so OUT stays low and the reset device stays off. The VDD strip is therefore cut just past the precharge device, and the part beyond it stays VDD for the reference cells. The link ties MG, WLA and WLB of the reference cells to VSS on its strap, and the word ties their SH and SL columns to the VSS rail below them, so their pull-downs stay off. VREF leaves the link on Metal4 at the row's right edge. We kept the inverter, tied off, rather than drop it, because its OUT track and the reset device's gate sit beside REF's tracks just as in tcam_link.

SE, VREF and MATCH leave the word on Metal4 at its right edge. SE and MATCH climb from the amplifier's Metal3 pins with a Via3 and keep their pins' heights where CH and VREF leave room. CH runs across the whole row on Metal4, over the amplifier as well.

| Part | Length (um) |
|---|---|
| cells and links | 155.010 |
| sense amplifier, row form | 36.770 |
| four reference cells | 30.640 |
| tcam_link_ref | 8.775 |
| tcam_word16, 10.76 um tall | 231.195 (2487.7 um2) |
| tcam_timing | 29.610 |
| tcam_replica16, 5.38 um tall | 184.620 (993.3 um2) |

The word command prints these areas. signoff's LVS gives 2685.7 um2 for tcam_word16 and 1150.4 um2 for tcam_replica16, because it counts the rails and implants that stand past the boundary.

### Replica timing

The replica is a row of the same cells and links as a word, and it ends in tcam_timing where a word has its sense amplifier and reference segment. The macro or its bench ties every column but the first to VSS and drives SH0 over a stored 0, so the replica's first segment mismatches in every search and its chain falls as a word's does with a mismatch in bit 0.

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
| word_delay | four words mismatching in bit 0, bits 0 and 1, every bit and bit 15, searched 1 ns after the key is set |
| word_decision | a matching word whose segments were discharged by the previous search, and a word that matched the previous search and mismatches in bit 0, CH low for exactly the minimum time |
| word_energy | one search of a word mismatching in bit 0, 8 of the 16 key bits changed in the precharge after it |
| word_held | a mismatching key held through the precharge and into the next search, at ff_cold, for the device voltages |
| word_capacitance | AC on each segment, REF and MG at their precharge levels, CH high, every cell matching |

Note that the delay, decision, energy and voltage figures below were measured on the earlier row, whose first sense amplifier, reference segment and replica timing hung at its end. They have not been run again on the row-form word, so they describe that build, not this one. Only the node capacitances were repeated.

### Delay budget at ss_hot

The stages follow the chain from the 50% point of the stage before. The first segment runs from CH at the word to the first link's OUT rising, so that the footers' clearing of MG is inside it. Links 2 and 3 run from one OUT to the next, and link 4 from the last OUT to the last segment's fall. The schematic figures are from `signoff sim signoff/tcam16x16.toml word_delay --schematic --samples 0` and the extracted ones from `signoff run signoff/tcam16x16.toml` on main after the row was clean in DRC, LVS and LEF (2026-12-24).

| Stage at ss_hot | Budget (ps) | Schematic (ps) | Extracted (ps) |
|---|---|---|---|
| CH buffer (stand-in) | 400 | 366 | 402 |
| footers clear MG, first segment through its inverter | 600 (our row 550) | 163 | 299 |
| link 2 | 200 | 100 | 183 |
| link 3 | 200 | 96 | 179 |
| link 4 | 200 (our row) | 83 | 222 |
| replica's last segment after the word's | | 186 | 218 |
| replica detector | | 172 | 504 |
| margin delay | | 177 | 377 |
| SE drive | | 281 | 400 |
| link 4 and SE, together | 150 | 899 | 1721 |
| comparator | 200 | 1815 | 3024 |
| MATCH driver | 350 | 39 | 177 |
| total, CH pin to MATCH | 2100 | 3478 | 5985 |

The first segment keeps 251 ps of its own row's 550 ps, and links 2 and 3 keep 17 and 21 ps of their 200 ps. Link 4 misses by 22 ps, because the last segment still carries the first word's comparator input and its route to the block at the row's end (37 fF against 11 fF). The replica timing and the comparator are the first word's and miss their shares by 1.57 ns and 2.82 ns, so the word misses 3 ns at ss_hot (5.98 ns) and at tt (3.82 ns) and meets it at ff_cold (2.65 ns). The next issue draws both on the row pitch.

| Stage, extracted (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| first segment through its inverter | 210 | 299 | 155 |
| link 2 | 117 | 183 | 82 |
| link 3 | 115 | 179 | 81 |
| link 4 | 145 | 222 | 105 |
| CH pin to MATCH | 3821 | 5985 | 2648 |

### Trends

CH to the 50% fall of the last segment, in ns, extracted:

| Mismatching bits | tt | ss_hot | ff_cold |
|---|---|---|---|
| one, first segment | 0.88 | 1.29 | 0.65 |
| two, first segment | 0.83 | 1.22 | 0.61 |
| every bit | 0.51 | 0.74 | 0.38 |
| one, last segment | 0.70 | 0.97 | 0.54 |

The delay falls with more mismatching bits, and a mismatch in the last segment is now faster than one in the first, as in the paper.

### Node capacitances

The word_capacitance bench holds each node at its precharge level with a source and takes C from the imaginary part of the source's current at 10 MHz. The figures move by less than 1% with the corner, and the table gives tt. Segment 4 and REF were run again on the word with the row-form amplifier (`signoff sim signoff/tcam16x16.toml word_capacitance --samples 0 --corner tt`, with and without --schematic), and the other rows gave the same figures as before.

| Node | Budget | Schematic (fF) | Extracted (fF) |
|---|---|---|---|
| segment 1 (ML0) | at most 15 fF | 3.7 | 9.0 |
| segments 2 and 3 (ML1, ML2) | at most 15 fF | 4.1 | 11.0 |
| segment 4 (ML3), with the comparator's input | at most 15 fF | 14.3 | 28.9 |
| MG, the whole row, footers on | about 1.5 fF a cell | 11.9 (0.75 a cell) | 54.9 (3.4 a cell) |
| REF, the reference segment | ML3 within 2% | 14.4 (0.3% above ML3) | 28.4 (1.95% below ML3) |

MG runs on its own Metal3 line between WLB and the cell's SH jog, clear of the match line. Its first place, beside ML, coupled 4.0 to 4.6 fF into each segment, and when the footers cleared MG at the start of a search that dropped a matching last segment by about 100 mV at ss_hot, the whole reference step. Now each segment couples 0.29 to 0.47 fF to MG, most of it inside the links. MG itself is still more than twice its budget, because 16.4 fF of its 44.6 fF of wiring couple to WLB, which is quiet during a search.

We checked segment 2 once by hand against build/extracted/tcam_word16.spice (`signoff extract signoff/tcam16x16.toml tcam_word16`). The capacitors on ml1 add up to 7.95 fF (2.30 fF to WLA, 2.14 fF to VSS, 0.69 fF to CH, 0.68 fF to the next link's OUT, 0.47 fF to MG). Its devices add about 4.5 fF by hand from the kit's junction, overlap and oxide parameters, of which the inverter's PMOS gate near flat band is the uncertain part (1.6 to 3.6 fF). The hand figure of 12.5 fF (11.5 to 13.5) is 13% above the bench's 11.0 fF.

REF's wiring in the extracted word adds up to 15.77 fF against 16.38 fF on ML3. The amplifier's row form accounts for almost all of the gap, because its own REF input carries 9.24 fF of wiring against 9.77 fF on its ML input (extracted alone). Outside the amplifier the two lines differ by 0.09 fF. REF thus sits close to the 2% limit, and any further asymmetry in the amplifier's inputs will take it past. ML3 and REF couple 0.31 fF to each other, and SE couples 0.11 fF into ML3 and 0.06 fF into REF.

MG holds 83 fC at tt, 59 fC at ss_hot and 107 fC at ff_cold when the CH pin rises in word_delay (its level times its floating capacitance, word_mg_charge). After a mismatching search with the key held it stands at 2.61 V at ff_cold.

### Decision and the minimum CH-low time

The minimum CH-low time is now 6 ns. A discharged last segment is back within a tenth of the VREF step of VDD 2.93 ns after CH falls at tt, 4.69 ns at ss_hot and 2.05 ns at ff_cold (word_restore), because the first word's comparator input keeps ML3 at 37 fF. SE then falls late in precharge, and the first word's comparator lifts ML3 and REF above their levels as its common source recharges. With CH low for 5 ns the last segment was still 0.49 V above VDD when CH rose at ss_hot and the match margin was -22 mV. At 6 ns it is 90 mV. With the node table's loads on the schematic the segment came back in 2.7 ns at ss_hot, so the minimum can come down once the comparator is on the row pitch.

| Figure, extracted | tt | ss_hot | ff_cold |
|---|---|---|---|
| wrong outputs | 0 | 0 | 0 |
| match margin at SE (mV) | 133 | 90 | 128 |
| line excursion in the 0.3 ns after SE (mV) | -744 | -463 | -948 |
| REF excursion in the same time (mV) | -702 | -434 | -906 |
| residue when CH rises (mV) | -0.9 | -311 | -0.2 |
| MG when CH rises, matching word (V) | 2.16 | 1.78 | 2.54 |

Over 40 mismatch samples at tt no output was wrong, with match margins from 131.8 to 134.7 mV (word_decision_mismatch and word_margin_mismatch in `signoff run`). The mismatching word's line is at 0 V when SE fires (2.4 V below REF at ss_hot), so this deck shows no offset yet, which is why the sa_input_mismatch fault still passes on the word.

### Energy

word_energy gives 380 fJ a bit at tt on the extracted word: the word's own supply 4597 fJ, the columns 5417 fJ for 16 rows and the control parts 18364 fJ for 16 rows. A schematic run with each part on a supply of its own, with CH low for 3.5 ns and the first word's reference segment, split the energy as below.

| Part | Budget (fJ a bit) | Schematic at tt (fJ a bit) |
|---|---|---|
| segments, MG and their precharge | 45 | 32.8 |
| link inverters | 10 | 9.6 |
| sense amplifier, reference segment and MATCH | 34 | 222 |
| search lines and column drivers | 22 | 20.3 |
| CH, SE, replica and VREF | 26 | 65.7 |

In that split the first word's reference segment took 111 fJ a bit, because REF sat near 1.7 V after SE and its 4 um inverter conducted. The reference segment has no inverter now. The extracted word used 395 fJ a bit with the first word's reference segment and CH low for 5 ns, and uses 380 fJ a bit as built. The comparator takes about 111 fJ a bit and stays until the next issue.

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

The ff_cold runs print the largest terminal-to-terminal voltage of every device of the mismatching cell and of the word's links (device_v, with cell_v, link_v and the pairs named in the review). CO stays within its search line with the PMOS beside each pass device. With the key held through precharge (word_held, extracted, ff_cold) CO is never more than 0.15 V from SH and the cell's largest voltage is 3.69 V. The links' largest is 4.52 V, between ML3 and the last link's OUT. When the first word's comparator recharges its common source after SE falls, its input pair lifts ML3 above VDD (to about 4.5 V), and in word_decision CH falling also pushes MG about 0.2 V below VSS, which gives 4.68 V across the last reset device. Both stand in signoff/pending until the comparator is redrawn. The key edges of the stand-in drivers add about 0.3 V across a pass device in word_decision (3.90 V between CO and SH).

| Figure at ff_cold, extracted (V) | word_held | word_decision | word_delay |
|---|---|---|---|
| device_v | 4.52 | 4.68 | 3.91 |
| cell_v | 3.69 | 3.90 | |
| link_v | 4.52 | 4.68 | |

### Sign-off run times

In the CI run on a clean clone (`.ci/run`, 8 cores, 2026-12-24) the spec check of `signoff run signoff/tcam16x16.toml` took 139 s and the faults 57 s, with the 40 decision samples among the spec runs. The whole CI run took 868 s.

## Timing and limits

| Figure | Value | Source |
|---|---|---|
| search delay, CH to MATCH | at most 3 ns at every corner | limit of row search_delay; one word measures 3.82, 5.98 and 2.65 ns (tt, ss_hot, ff_cold) |
| CH low | at least 6 ns | the first word's comparator lifts ML3 and REF late in precharge at ss_hot; word_restore is 4.69 ns there |
| SH and SL to CH rising (key setup) | at least 1 ns | search rule, applied exactly by cell_write |
| word-line pulse | 2 ns, only while CH is low | write rule |
| write settling after the word-line edge | at most 5 ns at every corner | limit of row write_settle; one extracted cell on a stand-in of its column settles within 0.53 ns at ss_hot (cell_write_settle) |
| EN rising to CH rising (wake-up) | not yet known | wake-up bench, not built |
| search energy | at most 150 fJ per bit per search at tt | limit of row search_energy, not measured |
| standby leakage | at most 100 nA at 27 C, every process | limit of row standby_leakage, not measured |

## Verification

The rows are those of the architecture's Verification section. The operating rules above add these conditions to the benches.

| Row or bench | Condition |
|---|---|
| sense_decision, sense_corners | The decision deck starts before CH rises, with VREF settled from its own generator. The cells, segment chain and replica produce the line levels and SE in every mismatch sample and at every corner, with mismatch on every device of the search path and not only on the comparator |
| standby_leakage | Leakage is measured in standby as defined above, with the match lines held by the precharge devices |
| pattern | The row runs on the extracted tcam16x16, on words 0 and 15. If one run takes over 15 minutes, the bench's minutes are raised or the row is listed as pending. tcam4x16 is only an extra run |
| pattern | Every latch starts at QA = QB = 1, so the initialisation is checked against the worst power-up state |
| pattern, write_settle | Every write follows the write table, with the word lines high only while CH is low and the two pulses of a word holding an X in two consecutive CH-low phases |
| wake-up (new bench, no row yet) | From a settled standby state with VREF discharged, EN rises and CH follows after the wake-up time. The first search holds a matching word and a word with a single mismatch, at every corner |
