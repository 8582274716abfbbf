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

While CH is low every match-line segment is precharged to VDD and the footers in the segment links are off, so the row's match ground MG floats. The key is set on the SH and SL pins during this time, at least the setup time (1 ns) before CH rises. The column drivers are plain buffers, so the key reaches the columns as soon as it is set. A cell that mismatches the key turns its MS on, but with MG floating it only lifts MG to about CO less a threshold and cannot discharge its segment. The rising edge of CH turns the precharge off and the footers on, MG returns to VSS, and every mismatching cell discharges its segment. The key is held while CH is high. The replica word fires SE once a word with a single mismatch would have fallen well past VREF, and each comparator latches its decision onto MATCH.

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

The first word of the search path is built and extracted (tcam_word16, with its replica tcam_replica16). Its cells sit in one row in four segments of four, with a segment link (tcam_link, and tcam_link_first without the reset path) under each segment. A link holds the precharge PMOS on CH (4 um), the segment inverter (4 um PMOS over 1 um NMOS, so that it trips early in the fall) and the reset NMOS gated by the previous segment's inverter, in series with a footer on CH (4 um each). The last segment runs to the sense amplifier in a shielded Metal4 strap. REF runs beside it in a strap of the same length, on the other side of the shared VSS shield, from a copy of the last link whose precharge comes from VREF and a dummy pull-down for every cell of a segment. The extracted wiring of the last segment and of REF is 62 and 60 fF. The replica is the same row of cells and links, searched in bit 0 over a stored 0 in every search. Its last segment drives a detector with a high threshold, one inverter of margin delay and the SE driver, and carries a copy of the comparator's input gate.

CH at the word pins is the buffered CH of the control corner. The column drivers and the CH buffer are not built yet. In the benches they are stand-ins of kit devices, a NAND of the data with a branch of CH of its own followed by a 4 um over 8 um inverter for each column line, and two inverters (24 um over 48 um last) for CH. Kit devices on CH, SE and every column line stand for the other 15 rows.

### Delay budget at ss_hot

The search delay is measured from the CH pin at 50% to MATCH at 50% for one mismatching bit in the first segment (benches/word_delay.sp, run `signoff sim signoff/tcam16x16.toml word_delay --corner ss_hot` on the extracted word at main 2026-12-23). The stages are measured one after the other from the 50% point of the stage before. The CH buffer runs beside the column drivers and turns the precharge off, so it is off the critical path.

| Stage | Budget (ps) | Measured (ps) |
|---|---|---|
| CH buffer (stand-in, beside the path) | 300 | 665 |
| column drive (stand-in) | 300 | 633 |
| CO | 100 | 74 |
| first segment, one MS | 400 | 1248 |
| link 1 | 150 | 606 |
| link 2 | 150 | 414 |
| link 3 | 150 | 513 |
| replica's last segment after the word's | 0 | 60 |
| replica detector | 150 | 458 |
| margin delay | 150 | 371 |
| SE drive | 200 | 393 |
| comparator, SE to the hold latch | 800 | 2425 |
| MATCH driver | 100 | 180 |
| total on the path, 350 ps kept in reserve | 3000 | 7374 |

The word misses the 3 ns limit at every corner: 4.57 ns at tt, 7.37 ns at ss_hot and 3.10 ns at ff_cold. Every stage but CO misses its budget at ss_hot. The comparator is the largest, as it was alone (mlsa_resolve, 2.47 ns at ss_hot), because the input pair sized for 20 mV carries about 47 fF of gate a side and the stacked layout about 40 fF on each latch output. The chain is the second. Each segment carries about 31 fF of extracted wiring (the Metal3 match line over the cells, its drop into the channel and the link's line), which with the devices makes each segment about three times the schematic's load. The schematic word gives 3.76 ns at ss_hot with the same sizes.

### Trends

CH to the 50% fall of the last segment, in ns, from the same runs:

| Mismatching bits | tt | ss_hot | ff_cold |
|---|---|---|---|
| one, first segment | 2.17 | 3.49 | 1.49 |
| two, first segment | 1.77 | 2.82 | 1.22 |
| every bit | 0.99 | 1.59 | 0.69 |
| one, last segment | 2.40 | 3.98 | 1.61 |

The delay falls with more mismatching bits at every corner, as the paper reports. It does not fall with a later mismatching segment. A mismatch in the last segment is slower here at every corner, because one cell's 0.3 um MS must discharge the last segment with the comparator's gate and the strap on it, while a mismatch in the first segment reaches the last one through the 4 um reset path.

### Decision and the minimum CH-low time

The decision bench (benches/word_decision.sp) starts in the search after a mismatching one, with both words' segments discharged, REF 0.3 V below VREF and SE high. CH falls 0.5 ns into the run and stays low for exactly the minimum CH-low time. Then one word matches and one mismatches in bit 0. The precharge devices, cells, chain, replica and reference make every level and SE, and VREF is an ideal source at its generator's level.

The minimum CH-low time is 4 ns. A discharged last segment is back within a tenth of the VREF step of VDD 1.96 ns after CH falls at tt, 2.99 ns at ss_hot and 1.41 ns at ff_cold (word_restore), so 4 ns keeps about 1 ns in hand at ss_hot.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| wrong outputs | 0 | 0 | 0 |
| match margin at SE (mV) | 87.8 | 85.2 | 90.4 |
| line excursion in the 0.3 ns after SE (mV) | -279 | -170 | -410 |
| REF excursion in the same time (mV) | -272 | -160 | -404 |

The margin row (word_margin) holds the smaller margin above 17 mV, the largest 3-sigma offset that mlsa_offset measured. Over 40 mismatch samples at tt no output was wrong (`signoff sim ... word_decision --corner tt --samples 40`). The line and REF move within 10 mV of each other at SE, which is what the copy of the last segment is for. Note that both rise above VDD by up to 0.5 V before SE at ss_hot when the comparator's common source is recharged in precharge, so the last segment reads above VDD at CH rising (word_residue is -66 mV at ss_hot).

### Energy

The energy bench (benches/word_energy.sp) searches the word twice with a mismatch in bit 0 and integrates from the second CH rising edge to the third, with CH low for the minimum time and 6 ns of search. Each of the word, the column drivers and the control parts (CH buffer, replica and the loads of the other rows) has its own supply. The columns, the CH buffer and the replica serve all 16 rows, so a sixteenth of their energy is counted for the word.

| Part | Budget (fF a bit) | Measured at tt (fJ) | In fF a bit at 3.3 V |
|---|---|---|---|
| match line, links and sense amplifier | 6.5 | 8529 for the word | 49 |
| search lines and column drivers | 5 | 12084 for 16 rows | 4.3 |
| CH and SE distribution and the replica | 2 | 39198 for 16 rows | 14 |
| total | 13.8 (150 fJ) | 733 fJ a bit | 67 |

The word alone uses 3.5 times the whole budget. Its segments carry about three times the planned capacitance, and the 4 um precharge needed for the minimum CH-low time adds to it. The hand calculation of C V squared from the extracted capacitances is not written yet.

### Planted faults on the word

Neither fault of the word is caught yet. The sa_input_mismatch patch, which draws the line-side input device with twice the units, leaves every answer of word_decision right (margins at SE of 77, 109 and 74 mV at tt, ss_hot and ff_cold, from `signoff run signoff/tcam16x16.toml --only faults`). SE fires after the mismatching line has fallen to 0 V, and the wider device reads a matching line only further above REF. The long_pulldown patch (MS drawn 1.35 um long, 38 against 108 uA at ss_hot) has no entry, because word_delay misses on the design at every corner and so cannot show it.

### Sign-off run times

The word benches are simulated with ngspice's KLU solver (`.options klu`). In a timed comparison on word_delay at tt it gave the default Sparse 1.3 solver's figures to every printed digit, in 34 to 40 s a run against 40 to 59 s. Gear integration moved delay_ns by 3.5 ps, and reltol=1e-4 changed no figure by more than 1 ps while adding time, so both stay at ngspice's defaults.

| Bench | Runs in signoff run | Wall time a run (s) |
|---|---|---|
| word_delay | 3 corners | 35 to 45 |
| word_decision | 3 corners and 40 samples | about 40 |
| word_energy | 1 | about 70 |
| fault sa_input_mismatch_word | rebuild, extraction, 3 corners on a quarter of the cores | see the CI note |

The 40 decision samples took 204 s of wall time on 8 cores. On 2 cores the word benches' 47 runs add about 16 minutes by CPU time, which is an estimate and was not run.

## Timing and limits

| Figure | Value | Source |
|---|---|---|
| search delay, CH to MATCH | at most 3 ns at every corner | limit of row search_delay; one word measures 4.57, 7.37 and 3.10 ns (tt, ss_hot, ff_cold) |
| CH low | at least 4 ns | word_restore, 2.99 ns at ss_hot |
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
