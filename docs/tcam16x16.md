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

The sense amplifier (MatchLineSA with 2 um input fingers sized for 30 mV, reference external) sits in the row right after the last segment. It is the specification's example at its default target of 30 mV. A 20 mV comparator is too slow for the search (Match-line sense amplifier and VREF generator, Speed against offset). It is two cell rows tall, its lower edge on the row's, and the last segment's line enters its left edge on the ML track. REF enters its right edge on the same track from the reference segment, which is a mirror image of the last segment. It holds four cells placed mirrored in x, so that the cells next to the amplifier come first, and then tcam_link_ref, also mirrored, which ends the row.

tcam_link_ref is tcam_link drawn with other nets. Its REF side (the precharge and reset drains, their risers and tracks, and the Metal3 line) has exactly the shapes of a link's ML side. Its precharge device charges REF from VREF, which also feeds its PMOS well, the inverter's PMOS source and the inverter's input, so OUT stays low and the reset device stays off. The VDD strip is therefore cut just past the precharge device, and the part beyond it stays VDD for the reference cells. The link ties MG, WLA and WLB of the reference cells to VSS on its strap, and the word ties their SH and SL columns to the VSS rail below them, so their pull-downs stay off. VREF leaves the link on Metal4 at the row's right edge. We kept the inverter, tied off, rather than drop it, because its OUT track and the reset device's gate sit beside REF's tracks just as in tcam_link.

SE, VREF and MATCH leave the word on Metal4 at its right edge. SE and MATCH climb from the amplifier's Metal3 pins with a Via3 and keep their pins' heights where CH and VREF leave room. CH runs across the whole row on Metal4, over the amplifier as well.

| Part | Length (um) |
|---|---|
| cells and links | 155.010 |
| sense amplifier, row form | 37.790 |
| four reference cells | 30.640 |
| tcam_link_ref | 8.775 |
| tcam_word16, 10.76 um tall | 232.215 (2498.6 um2) |
| tcam_timing | 29.610 |
| tcam_replica16, 5.38 um tall | 184.620 (993.3 um2) |

The word command prints these areas. signoff's LVS gives 2697.5 um2 for tcam_word16 and 1150.4 um2 for tcam_replica16, because it counts the rails and implants that stand past the boundary.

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

The reference step stays at VDD/33 (100 mV at tt). The match margin at SE must be at least 1.5 times the comparator's measured 3-sigma offset, 1.5 times 28.1 mV (mlsa_offset over 40 samples, sigma 9.38 mV in the design run and 9.20 mV in the sign-off run), so word_match_margin holds 43 mV. The mismatch margin must stay at least three steps (word_miss_steps). With the step at 100 mV the matching line keeps 66 to 77 mV, and the mismatching line is 13 to 16 steps below REF, so both rules hold with room, and a larger step would only slow the precharge's restore against it.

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

### Sign-off run times

In `signoff run signoff/tcam16x16.toml` on main on 8 cores (2026-12-24) the spec check took 222 s and the faults 126 s, with the 40 decision samples among the spec runs and four planted faults. The mlsa configuration's spec check took 342 s with its three 40-sample rows.

## Timing and limits

| Figure | Value | Source |
|---|---|---|
| search delay, CH to MATCH | at most 3 ns at every corner | limit of row search_delay; one word measures 1.83, 2.79 and 1.30 ns (tt, ss_hot, ff_cold), and 1.64, 2.48 and 1.18 ns for MATCH rising after a match |
| CH low | at least 6 ns | kept from the first word; word_restore is 2.51 ns at ss_hot on the row-form word, so it can come down once VREF's generator is in the decision deck |
| SH and SL to CH rising (key setup) | at least 1 ns | search rule, applied exactly by cell_write |
| word-line pulse | 2 ns, only while CH is low | write rule |
| write settling after the word-line edge | at most 5 ns at every corner | limit of row write_settle; one extracted cell on a stand-in of its column settles within 0.53 ns at ss_hot (cell_write_settle) |
| EN rising to CH rising (wake-up) | not yet known | wake-up bench, not built |
| search energy | at most 150 fJ per bit per search at tt | limit of row search_energy; one word uses 287 fJ a bit (word_energy) |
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
