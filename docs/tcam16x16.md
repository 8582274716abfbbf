# tcam16x16 macro

The tcam16x16 macro is not built yet. This page states what it must do, and every rule on it is a requirement on the design still to be built. Only the ternary cell (tcam_cell) exists today, and no figure of the macro has been measured.

The macro is a ternary CAM of 16 words of 16 bits in the 3.3 V thick-oxide domain of SG13G2. Each bit is one tcam_cell, which stores two latch bits (QA and QB) and pulls its word's match line low through a single device (MS) when the searched value differs from the stored one. A word's match line is split into four segments of four cells, chained so that a mismatch in any segment discharges the last one. At the end of each word a clocked comparator compares the last segment with a reference (VREF) when SE fires. SE comes from a replica word beside the array, so it tracks the cells and the segment chain. Column drivers below the array drive the SH and SL lines of every column, and the control corner holds the CH buffer, the SE margin delay and the VREF generator.

## Pins

| Pin | Direction | Function |
|---|---|---|
| SH[15:0], SL[15:0] | in | search and write data of each column (see Encoding) |
| WLA[15:0], WLB[15:0] | in | word lines of latches A and B |
| CH | in | precharge, active low. Its rising edge starts a search. While it is low the column lines are held low inside the macro |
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

While CH is low every match-line segment is precharged to VDD, and the column drivers hold the column lines low whatever the SH and SL pins carry, so no cell conducts. The search data is set on the pins during this time. The rising edge of CH releases the precharge and lets the drivers pass the pins to the columns, and every mismatching cell starts to discharge its segment. The replica word fires SE once a word with a single mismatch would have fallen well past VREF, and each comparator latches its decision onto MATCH.

The search delay is taken from CH rising through 50% to MATCH crossing 50%, with one mismatching bit in the first segment.

## Write

SH and SL are also the bit lines of both latches, so a write is made inside a search cycle. CH is raised with the write data on the pins, which is also a search of that data, and the word lines are pulsed only after SE has fired. Because the precharge is off, the cells of other words that mismatch the write data only discharge their own segments, and MATCH already holds the result of the cycle. A word is written with at most two pulses.

| Pulse | CH | Word lines | Bits holding 0 or 1 | Bits holding X |
|---|---|---|---|---|
| 1 | high, after SE | WLA and WLB together | their value, as for a search | (SH, SL) = (0, 1) |
| 2, only if the word holds an X | high, after SE | WLB alone | their value again | (SH, SL) = (1, 0), which clears QB |

No bit passes through QA = QB = 1 in this sequence, whatever it held before. For example, writing 1 0 X X into bits 3 to 0 takes (SH, SL) = (1, 0), (0, 1), (0, 1), (0, 1) on WLA and WLB, then (1, 0), (0, 1), (1, 0), (1, 0) on WLB alone. The word-line pulse is planned at 2 ns, because a latch settled 0.43 ns after the word-line edge at ss_hot in the architecture's first estimate.

A write with CH low does not work. The drivers then hold both column lines low, and each latch of the word has both its nodes pulled to the same low level (0.31 V at tt, within 0.04 mV of each other across a latch). When the word lines fall the cell resolves from its own asymmetry and mismatch. Over 40 mismatch samples at tt a stored 1 never survived such a pulse, and in 70% of the samples the cell was left at QA = QB = 1 from at least one of three starting states. Drivers that were not gated would write, but with the precharge on, every cell on those columns that mismatches the write data would pull against its precharge device (80 uA through the bench's stand-in precharge device at tt). These figures are the write_gated rows of `signoff run signoff/tcam16x16.toml` on the extracted cell (2026-12-23), and doc/design_review.rst (case C2) lists them at every corner.

## Power-up and initialisation

The latches power up in no defined state, and a cell can come up as QA = QB = 1. Every word must be written after power-up before its MATCH output is used. Initialisation leaves the whole array at X in two write cycles, both with CH high after SE:

1. every WLA together, with (SH, SL) = (0, 1) on every column, which clears QA
2. every WLB together, with (SH, SL) = (1, 0) on every column, which clears QB

Each column driver must overpower the 16 latches of its column at once, and in the first cycle also carry the SH to SL current of every cell in its column that came up as QA = QB = 1.

## Standby and wake-up

Standby is EN, CH, SH, SL and every word line low. CH low keeps every segment precharged, so the segment inverters see full-rail inputs, and the column lines held low keep every MS off. EN low switches off VREF and the sense amplifiers. We do not allow CH to be parked high in standby. The first segments of matching words would then float at VDD, drift toward mid-rail on leakage over milliseconds, and leave their inverters conducting.

VREF is decoupled and starts from its discharged level when EN rises. A search started before it has settled can read a mismatching word as a match, so CH must stay low for a wake-up time after EN rises. That time is not known yet. It will be set by a bench that searches from a settled standby state at every corner.

## Operating rules

| Rule | Requirement | Flagged by the behavioural Verilog |
|---|---|---|
| Column lines in precharge | The column drivers hold SH and SL low while CH is low | |
| Write with CH high | WLA and WLB are high only while CH is high, rise after SE has fired and fall before CH falls. SH and SL are stable while a word line is high | a word line high while CH is low |
| Write sequence | A word is written as in the write table | QA = QB = 1 in any cell |
| Write after power-up | Every word is written before its MATCH output is used | every cell starts unknown, so an unwritten word gives MATCH = X |
| Standby | EN, CH, SH, SL and every word line low | EN low with CH high |
| Wake-up | CH rises no sooner than the wake-up time after EN rises | |

## Timing and limits

| Figure | Value | Source |
|---|---|---|
| search delay, CH to MATCH | at most 3 ns at every corner | limit of row search_delay, not measured |
| CH rising to a word line rising | at least the search delay | write rule, value follows from the search delay |
| word-line pulse | 2 ns planned | architecture's first estimate of 0.43 ns settling at ss_hot |
| write settling after the word-line edge | at most 5 ns at every corner | limit of row write_settle, not measured |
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
| pattern, write_settle | Every write follows the write table with CH high after SE |
| wake-up (new bench, no row yet) | From a settled standby state with VREF discharged, EN rises and CH follows after the wake-up time. The first search holds a matching word and a word with a single mismatch, at every corner |
