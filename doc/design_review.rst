Design review of the tcam16x16 plan
===================================

Five cases were filed against the plan of the tcam16x16 macro, and all five hold. Only the ternary cell is built, so the write case is the only one we could simulate. The others touch parts that do not exist yet (the decision deck, the VREF generator, the leakage and pattern benches, the behavioural Verilog). For those we checked the reviewer's reasoning against the architecture and the kit, and the fix now stands as a requirement in the tcam16x16 macro description and as a row of the pending list.

Decision deck presets what it should test
-----------------------------------------

:Finding: The decision deck starts from preset match-line levels and a preset VREF, so the level it judges is typed in rather than made by the search path.
:Case: A cell slower than the replica leaves the last segment above VREF when SE fires, and the word reads as a match. The 40 mismatch samples cannot see it, because mismatch then acts only on the comparator.
:Run: None, the decision deck, replica and VREF generator are not built. We confirmed from the kit's mismatch library that an MS of 0.3 um by 0.45 um has a threshold sigma of about 19 mV, the figure the case uses.
:Now: The tcam16x16 macro description, section Verification, requires the deck to start before CH rises with VREF from its own generator, and the cells, chain and replica to make the line levels and SE in every sample and corner. Pending as ``plan:decision_from_search``.

Write with CH low corrupts the word
-----------------------------------

:Finding: The write table said nothing about CH, and column drivers gated by CH turn a write made with CH low into SH = SL = 0 at the cell.
:Case: With both column lines low, each latch of the word has both nodes pulled low, and the bit it settles to when the word lines fall is not the one written.
:Run: The write_gated deck on the hand netlist of tcam_cell at tt, ss_hot and ff_cold (2026-12-23). During the 2 ns pulse all four latch nodes sat at one level within 0.1 mV (0.31 V at tt, 0.26 V at ss_hot, 0.36 V at ff_cold), whatever the cell held before. The write_gated_dc deck, the same cell as a DC operating point with both word lines high and SH = SL = 0, gives 0.306 V on all four nodes at tt, which agrees with the transient. Afterwards stored 1 and stored 0 both came out as X, and the forbidden power-up state came out as 0, at every corner. Those outcomes are set by the small load difference between the latch nodes of the nominal netlist and mean nothing for silicon. With the kit's mismatch models at tt (mos_tt_mismatch, seeds 1 to 20) the same cell ended as 1 in 6 samples, 0 in 5, X in 8 and QA = QB = 1 in 1. The control, with (1, 0) driven and CH low, wrote correctly but pulled the match line to 2.43 V against the precharge device at tt, with 85 uA through it.
:Now: The tcam16x16 macro description, sections Write and Operating rules, requires the drivers to hold SH and SL low while CH is low, every write to be made with CH high after SE, and the Verilog to flag a word line high while CH is low. The cell needs no change. Pending as ``plan:write_during_precharge``.

No wake-up time from EN to the first search
-------------------------------------------

:Finding: Nothing limits how soon a search may follow EN rising, and VREF starts from its discharged level.
:Case: At the current that the energy split leaves for the sense amplifiers and replica (about 160 uA), 1 pF of decoupling needs about 20 ns to reach its level, so a search one cycle after EN can read a mismatching word as a match. We checked this arithmetic against the energy budget of the architecture. The decoupling value is the reviewer's assumption, because the plan gives none.
:Run: None, VREF, its generator and the sense amplifiers are not built.
:Now: The tcam16x16 macro description, section Standby and wake-up, requires a wake-up time from EN rising to CH rising, to be set by a bench that searches from a settled standby state at every corner. Its value is not known. Pending as ``plan:wake_time``.

Standby with CH high floats the match lines
-------------------------------------------

:Finding: Standby was defined by EN alone, and CH parked at its inactive high level leaves the first segments of matching words floating.
:Case: Those lines drift from VDD toward mid-rail on leakage over milliseconds (about 0.5 V a millisecond for 10 pA on 20 fF). A segment inverter with a mid-rail input conducts microamps by the reviewer's estimate, against 100 nA for the whole array. A short leakage transient from preset levels cannot see it.
:Run: None, the segment links and the leakage bench are not built.
:Now: The tcam16x16 macro description, sections Standby and wake-up and Operating rules, defines standby as EN, CH, SH, SL and every word line low, requires leakage to be measured in that state, and requires the Verilog to flag EN low with CH high. Pending as ``plan:standby_state``.

Pattern fallback drops the 16-word array
----------------------------------------

:Finding: The plan moves the pattern bench to tcam4x16 when an extracted run passes 15 minutes, but the row names tcam16x16 and word 15.
:Case: The pattern bench is the only one that runs the initialisation, where each column driver must overpower 16 latches and the SH to SL current of cells that came up as QA = QB = 1. A driver strong enough for four words passes on the trimmed array while the real macro fails to initialise.
:Run: None, the macro, its column drivers and the pattern bench are not built.
:Now: The tcam16x16 macro description, section Verification, keeps the row on the extracted tcam16x16, with the bench's minutes raised or the row pending if it is too slow, uses tcam4x16 only as an extra, and starts every latch at QA = QB = 1. Pending as ``plan:pattern_full_array``.
