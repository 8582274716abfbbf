Design review of the tcam16x16 plan
===================================

The plan of the tcam16x16 macro went through four review rounds before and after the ternary cell
and the first word were built, and a second review filed five cases against the plan. Every finding
is one row below. Rows O, L and B are the first round (ordinary operation, limits and mode changes,
budgets), X are the two crossing findings of the same round, D and M are the third round (its
serious and its minor findings), C1 to C5 are the five cases of the second review, in the order
they were filed, and R1 to R5 are the fourth round, on the footed match line and the word as one
row. S1 to S3 were filed against the signed-off macro.

Severity is high where the macro would misbehave in silicon or sign-off would pass a design that
fails its specification, medium where a check, fault or run could not do its job as planned, and
low where a figure or a budget line was incomplete. The fixes are written into the architecture and
into the macro description (docs/tcam16x16.md). Most of them belong to parts that are not built yet,
and those rows say so and name the item of signoff/pending that keeps them open.

Last results are from the CI run of the latest landing (``.ci/run`` on 2026-12-24, which ran
``make test`` and ``signoff run`` on signoff/tcam16x16.toml, signoff/primitives.toml and
signoff/mlsa.toml).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Finding and failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Last result
   * - O1
     - The delay figure cannot see the array. With SE from a plain delay chain, CH to MATCH is the
       chain's delay whatever MS does, so long_pulldown changes nothing until the decision flips.
     - high
     - SE from a replica word of the same cells plus a fixed margin; trends taken at the last
       segment's 50% fall
     - search_delay and long_pulldown; on one word, word_delay and the word_trend_* rows (SE from
       tcam_replica16)
     - SE comes from the replica, whose last segment falls 218 ps after the word's at ss_hot, and the trends
       print at every corner; word_delay misses (3.82, 5.98, 2.65 ns), so long_pulldown cannot be
       shown to fail it (``tcam16x16:spec:word_delay``, ``plan:fault_long_pulldown``)
   * - O2
     - MATCH has no defined start. A short bench from the operating point leaves each sense latch
       metastable (1.35 V at tt), so a dead amplifier can score right.
     - high
     - every hold latch set by ``.ic`` opposite to the expected result; delay measured from the CH edge
     - the word benches (benches/word_decks.py), which set every hold latch against its answer
     - every word bench starts with ``uic`` from a full initial state and its hold latches set against the
       answer; the delay is measured from the CH pin; every answer of word_delay, word_decision and
       word_energy is right
   * - O3
     - sa_input_mismatch cannot break the decision. A full-swing line against a mid-rail VREF leaves
       about 1.65 V of margin, and input devices 30 and 100 times wider did not flip it.
     - medium
     - low-swing sensing, VREF a fixed step below precharge, decoupled and clear of kickback; the
       patch ratio taken from a sweep and confirmed
     - mlsa_decision and the sa_input_mismatch fault of signoff/mlsa.toml; sense_corners of the macro
     - VREF is VDD/33 below VDD (90.8 to 110.4 mV over the corners); the patch (line-side input device
       twice as wide) gives one wrong answer at every corner and is caught by mlsa_decision; the
       macro's row is not built (``plan:fault_sa_input_mismatch``)
   * - O4
     - The energy window misses the recharge. One precharge and one evaluation from the operating
       point start with full segments, so the refill (about 40 fJ a bit) is never counted.
     - high
     - the same search twice, integrated from one CH rising edge to the next
     - search_energy
     - not built yet (``tcam16x16:spec:search_energy``)
   * - O5
     - The pattern bench was outside the budget and ran twice: 16 cycles of 12 to 15 ns on 5,000
       transistors take 30 to 36 minutes, and the Verilog check repeated it.
     - medium
     - cycles of at most 8 ns, ``minutes`` set, expectations generated from the Verilog so one run
       serves both
     - pattern
     - not built yet (``tcam16x16:spec:pattern``, ``plan:verilog_expectations``)
   * - L1
     - long_pulldown cannot fail the delay row, for the reason of O1.
     - medium
     - as O1; the patch sized so that the delay at ss_hot passes 3 ns while MATCH still resolves
     - long_pulldown on word_delay
     - the patch is written and clean in DRC and LVS (MS 1.35 um, 38 against 108 uA at ss_hot), but
       word_delay misses without it, so it has no entry yet (``plan:fault_long_pulldown``)
   * - L2
     - No input-pair mismatch breaks a full-swing decision, for the reason of O3. The effect of width
       was not even monotonic (2 to 8 times flipped a 100 mV difference, 16 to 64 times did not).
     - medium
     - as O3; the patch names its device and takes its ratio from a sweep
     - the sa_input_mismatch fault of signoff/mlsa.toml
     - the schematic sweep was again not monotonic across corners (at a ratio of 2 the offset passed
       +100 mV at ff_cold and -65 mV at ss_hot); the extracted patch reads the single-mismatch line as
       a match at every corner; the macro's row is not built (``plan:fault_sa_input_mismatch``)
   * - L3
     - A word mixing X with 0 or 1 passes through QA = QB = 1. Rewriting bit 0 from 0 to 1 while
       bit 15 becomes X sets QA while QB is still 1 and shorts SH to SL.
     - high
     - every word in at most two pulses, X bits written as 0 and then cleared on WLB alone
     - cell_truth (X written by the two pulses, and over a 1 and a 0); the array pattern with 0 to 1
       and 1 to 0 next to an X
     - cell_truth 0 wrong at tt, ss_hot and ff_cold; the pattern is not built yet
       (``tcam16x16:spec:pattern``)
   * - L4
     - Power-up leaves the other words unknown. A pattern that writes only words 0 and 15 leaves 224
       cells metastable, and in silicon some come up as QA = QB = 1.
     - high
     - every word initialised to X first; the datasheet requires a write after power-up; the Verilog
       starts unknown
     - cell_truth starts the cell at QA = QB = 1; the array initialisation in the pattern
     - cell_truth 0 wrong at every corner; the array is not built yet (``tcam16x16:spec:pattern``,
       ``plan:verilog``)
   * - L5
     - A finger below the kit minimum passes the range check. The PCells widen 0.25 um fingers to
       0.30 um and draw 1.0 um in three fingers as 0.99 um, so GDS and SPICE differ.
     - high
     - ``w`` is the width of one finger, at least 0.30 um on the 5 nm grid for both devices, and
       the PCell is handed w times its fingers
     - tests/test_fields.py (0.295 and 0.30 um a finger, 1.0 um in 4 and in 3 fingers, both
       devices); tests/test_tcam_cell.py (``--wn 0.295u`` refused, nothing written);
       tests/test_prim.py (0.295 and 0.30 um and an off-grid finger for the array, pair and
       mirror of both devices, the example pair's PCells handed w times ng, refused commands
       writing nothing); the example pair in signoff/primitives.toml
     - pass; the example pair passes DRC, LVS and LEF
   * - B1
     - Search energy is about twice the limit. A schematic stand-in used 340 fJ a bit, 0.63 pJ a word
       of it short-circuit current through the reset devices.
     - high
     - a footer NMOS on CH in series with each reset device; an energy split in fF a bit; delay
       checked again at ss_hot with the same sizes
     - word_energy on one word, each part on its own supply
     - the footed row of the fourth round replaces the series footers: one footer from MG to VSS in every
       link; the word measures 380 fJ a bit at tt against 150, most of it in the first word's comparator
       and its loads (``tcam16x16:spec:word_energy``)
   * - B2
     - A short array run takes 2.5 to 6 times the planned 60 s (about 4 minutes of operating point
       with ``.ic``, 369 s for 8 ns).
     - medium
     - ``uic`` from a complete initial state, only the phases a row needs, a 20 ps step
     - the word benches
     - the extracted word and replica with four words on the columns run 12 ns with a 20 ps step in 35 to
       45 s a run with KLU; the array is not built (``plan:tcam16x16_layout``)
   * - B3
     - The pattern bench cannot finish in one run's time limit: 240 ns of stimulus, about 90 minutes
       extracted.
     - medium
     - 2 ns word-line pulses, cycles of at most 8 ns, ``minutes`` set
     - pattern
     - not built yet (``tcam16x16:spec:pattern``)
   * - B4
     - Faults and own checks repeat the array work on a quarter of the cores (the decision fault
       alone about 2.7 hours as planned).
     - medium
     - the decision deck covers only the SE window; no own check simulates the array again
     - word_decision and the sa_input_mismatch_word fault
     - the decision deck covers one precharge and one search (14 ns, about 40 s a run), and the fault runs
       word_decision at the three corners only; the fault is not caught on the word
       (``tcam16x16:faults:sa_input_mismatch_word``)
   * - B5
     - CI cannot end within 60 minutes on 2 cores (about 170 CPU-minutes).
     - medium
     - per-run targets as upper bounds, CI time and core count recorded at every landing; the
       60-minute limit stands
     - ``.ci/run``, which prints both
     - 1 configuration; the time and core count of this landing are in its closing note
   * - X1
     - The crossing runs could not start as written: ``--at`` takes one setting at a time, and sf and
       fs need corners of their own.
     - medium
     - a crossings configuration with corners of its own
     - signoff/tcam16x16_crossings.toml
     - not built yet (``plan:crossings``)
   * - X2
     - The crossing of the kit's passive corners against the transistors was missing.
     - low
     - res and cap at wcs with ff and at bcs with ss, in the same configuration
     - signoff/tcam16x16_crossings.toml
     - not built yet (``plan:crossings``)
   * - D1
     - The SE edge pulls the match line down by more than the VREF step. The input gates give up 6
       to 10 fC when the tail turns on, the floating last segment drops 0.3 to 0.6 V and a shared
       VREF about 0.13 V, so a match reads as a mismatch at every corner.
     - high
     - a reference node per word with the last segment's capacitance, charged to VREF in precharge
       and isolated by the same switch; the decision deck prints both excursions at SE
     - word_decision with its printed excursions (word_kick, word_ref_kick); mlsa_decision
     - REF is a copy of the last segment (62 and 60 fF of extracted wiring); at SE the line and REF fall
       together within 10 mV (279 and 272 mV at tt, 170 and 160 at ss_hot, 410 and 404 at ff_cold)
       and every decision is right
   * - D2
     - The input pair alone uses up the 20 mV target, and no check measures offset. 2 um2 a device
       gives 21 mV at 3 sigma, and minimum latch devices add 7 to 13 mV sigma at the input.
     - high
     - the 3-sigma target split between pair and latch; an offset bench by trim search in each of
       40 samples, held by a row of our own
     - mlsa_offset and mlsa_offset_prediction of signoff/mlsa.toml, the avt_* rows of the Pelgrom
       bench; the primitives' pair_offset row
     - mlsa_offset -15.6 to +16.9 mV (mean and 3 sigma of 40 samples, limit 20 mV); sigma 5.41 mV
       against 5.99 mV predicted by the sizing; measured A_VT 7.3 and 4.8 mV um against the kit's 7
       and 4.5; pair_offset 7.72 mV sigma against 7.39 mV by hand
   * - D3
     - No check with mismatch sees the precharge residue. At ss_hot an 8 ns cycle leaves about 2.5 ns
       of CH low, and the last segment stays about 70 mV low after a mismatch, more than the step
       less the comparator's offset.
     - high
     - a minimum CH-low time in the datasheet; the decision deck starts with the segments
       discharged and CH low for exactly that time; a margin row above the measured offset
     - word_decision, word_margin and word_margin_mismatch, word_restore
     - the minimum CH-low time is 6 ns (restore 4.69 ns at ss_hot, and the first word's comparator lifts
       ML3 late in precharge); from discharged segments the match margin at SE is 133, 90 and 128 mV
       (tt, ss_hot, ff_cold) above the 17 mV row, and 40 samples give no wrong output (131.8 mV at least)
   * - D4
     - The delay estimate stops at the last segment, while the row is measured at MATCH; with the
       detector, margin, SE tree, comparator, hold latch, MATCH driver, CH buffer and column drivers
       the sum is 2.9 to 4.3 ns against 3 ns.
     - high
     - a CH-to-MATCH budget at ss_hot stage by stage; the first word measured before the array is
       assembled
     - word_delay and its stage figures, the budget in docs/tcam16x16.md
     - measured stage by stage at ss_hot on the footed row: 5.98 ns against 3; the first segment (299 ps)
       and links 2 and 3 (183, 179 ps) meet their budgets, link 4 (222 ps), the replica timing and the
       first word's comparator (3.02 ns) do not (``tcam16x16:spec:word_delay``)
   * - D5
     - The CI budget was not redone after the second review: 96 short runs, 83 decision runs of
       about 3 minutes each, and a pattern of 16 to 48 minutes.
     - medium
     - VREF and the word's reference settle within the precharge phase by design; the budget
       rebuilt from timed runs; solver options chosen by a timed comparison
     - the timed CI budget and the solver comparison in docs/tcam16x16.md
     - KLU gave the default's figures to every printed digit in about 80% of the time and is used in the
       word decks; the 2-core figure is estimated from CPU time, not run (``plan:word_two_cores``)
   * - M1
     - write_settle must compare the final latch levels with the written value, since a write that
       never flipped the latch settles at once to its old level.
     - medium
     - settling counted to both latch nodes within 10% of the written value's levels
     - write_settle
     - not built yet (``tcam16x16:spec:write_settle``)
   * - M2
     - The energy split lacks lines for the VREF generator's static current and the crowbar current
       at CH low, and its sense share (24 fF a word) is below the 29 fF that comparator and replica
       need.
     - low
     - both currents counted inside the shares, and the sense share checked against the drawn
       comparator and replica
     - search_energy and the energy split
     - not built yet (``tcam16x16:spec:search_energy``, ``plan:mlsa``)
   * - M3
     - The energy bench must place its one mismatching bit in the first segment.
     - low
     - the mismatching bit in the first segment, the paper's condition
     - search_energy
     - not built yet (``tcam16x16:spec:search_energy``)
   * - C1
     - The decision deck presets what it should test. Preset line levels and a preset VREF mean that
       a cell slower than the replica leaves the last segment above VREF at SE and reads as a match,
       and mismatch acts only on the comparator.
     - high
     - the deck starts before CH rises, with VREF from its own generator, and the cells, chain and
       replica make the levels and SE in every sample and corner
     - sense_decision and sense_corners
     - not built yet (``plan:decision_from_search``)
   * - C2
     - A write with CH low corrupts the word. Column drivers gated by CH give the cell SH = SL = 0,
       both nodes of each latch meet, and the bit it settles to is not the one written.
     - high
     - withdrawn with the gated drivers. The column drivers are plain buffers, the key is set during
       precharge, and a write is made while CH is low with the footers off (R5), so the cell always
       sees the write data
     - cell_write, with the rows cell_write_settle, cell_write_droop and cell_write_neighbours
     - the write_gated rows were removed with the old rule; under the new rule every write settles
       within 0.53 ns at ss_hot (limit 5 ns) and no neighbour is disturbed, see R5
   * - C3
     - No wake-up time from EN to the first search, while VREF starts from its discharged level.
       About 160 uA into 1 pF of decoupling (an assumed value) takes about 20 ns.
     - high
     - CH rises no sooner than a wake-up time after EN, set by a bench from settled standby at
       every corner
     - vref_wake of signoff/mlsa.toml; the word's first-search bench
     - VREF reaches 5 mV of its level 509 to 556 ns after EN rises (limit 700 ns); the first-search
       bench is not built (``plan:wake_time``)
   * - C4
     - Standby with CH high floats the match lines. The first segments of matching words drift to
       mid-rail over milliseconds (about 0.5 V a millisecond for 10 pA on 20 fF), and their inverters
       then conduct microamps against 100 nA for the array.
     - high
     - standby is EN, CH, SH, SL and every word line low; leakage measured in that state; the
       Verilog flags EN low with CH high
     - standby_leakage and the Verilog
     - not built yet (``plan:standby_state``)
   * - C5
     - The pattern fallback drops the 16-word array. A column driver strong enough for four words
       passes on tcam4x16 while tcam16x16 fails to initialise.
     - high
     - the row stays on the extracted tcam16x16 with every latch starting at QA = QB = 1; tcam4x16
       only as an extra
     - pattern
     - not built yet (``plan:pattern_full_array``)
   * - R1
     - The example comparator cannot meet the margin rule at any step. A comparator of 2 um inputs
       and 1 um latch devices read offsets from -98 to +42 mV over 8 samples at tt, so 1.5 times its
       3-sigma offset needs about 215 mV of match margin, while the three-step rule caps the step
       near 240 mV at ss_hot.
     - high
     - MatchLineSA(w_in=2.0) sized first from its measured offset by the offset method, for 20 to
       30 mV, and the reference step chosen after it
     - mlsa_offset, mlsa_30m_offset and their prediction rows; word_match_margin and
       word_miss_steps at every corner and over 40 samples
     - the sensitivities were measured again on the row form and the method now predicts the offset
       within 5% (6.00 against 5.86 mV at 20 mV, 9.20 against 8.93 mV at 30 mV). The 20 mV build
       regenerates too slowly to decide in its own deck and would make a 4.1 ns search, so the word
       takes the method's 30 mV build and holds its match margin at 43 mV, 1.5 times the measured
       28.1 mV; the step stays at VDD/33 (66 to 77 mV of match margin, 13.8 steps or more of mismatch
       margin). Open: ``plan:comparator_offset_sizing``, ``mlsa:spec:mlsa_decision``
   * - R2
     - The decision deck tests only the fast key case. With the next key already on discharged
       segments CO bootstraps and the first segment falls in 341 ps (2.4 V below REF at SE, ss_hot),
       while a key changed in precharge takes 451 ps and sits only 0.88 V below REF.
     - high
     - the mismatching word comes from a matching search with its key changed exactly the setup
       time before CH rises, the matching word keeps the discharged start, and the replica's cell
       sees the same slow case
     - the next issue; word_decision and the replica
     - fixed: the decision deck's mismatching words cover a key changed 1 ns before CH rises and a
       key held, the replica's cell sees its key change in precharge, and SE comes from the replica's
       first link, the earliest tap of its chain, through two inverters; the mismatching line is at
       least 12.8 steps below REF as SE starts to rise at every corner and in 40 samples
   * - R3
     - CO bootstraps above the supply. With NMOS-only pass devices and the key held through
       precharge, ML and MG lift the floating CO through MS to 4.5 V at ff_cold (4.7 V in a replica
       with a tied key), across NB and NH1 on every cycle.
     - high
     - a PMOS beside each pass device (19 transistors) ties CO to its search line; the ff_cold benches
       print every device's largest terminal-to-terminal voltage, held within 4.0 V
     - word_held (key held through precharge), word_decision and word_delay at ff_cold, rows
       word_voltage_cell_held, word_voltage_cell_decision, word_voltage_held, word_voltage_decision,
       word_voltage_held_replica and word_voltage_delay
     - in the cell the fix holds: the cell's devices stay within 3.69 V with the key held (3.89 V in
       word_decision), and the replica reaches 3.84 V. The word's links reach 4.24 V (4.42 V in
       word_decision) between a segment line and OUT, which we read as the comparator lifting the last
       segment above VDD when SE falls (``tcam16x16:spec:word_voltage_held``)
   * - R4
     - The CI run count is short by about 44. The rows need about 58 runs, and signoff reruns a
       fault's rows alone, so about 100 runs against the plan's 55, with 60 s a run unproven on
       5,500 transistors.
     - medium
     - the table recounted, one extracted array run timed before the array's benches are written,
       and the table rebuilt from it
     - the macro issue; the CI time and core count of every landing
     - not built yet (``plan:ci_run_count``)
   * - R5
     - A two-pulse write does not fit the pattern's cycle. With word lines high only while CH is
       low, two 2 ns pulses need 4 ns of CH low besides the data edges and the key setup.
     - medium
     - the two pulses go into two consecutive CH-low phases, the datasheet gives the write cycle,
       and the Verilog models the search of the half-written word
     - cell_write (rows cell_write_settle, cell_write_droop, cell_write_neighbours and the printed
       cell_write_peak), whose two-pulse cases put the pulses into two CH-low phases; the Verilog
       is not built (``plan:verilog``)
     - every write settles within 0.33, 0.53 and 0.23 ns of the word-line edge (tt, ss_hot,
       ff_cold; limit 5 ns), ML is at most 0.68 mV below VDD when CH rises at ss_hot (0.076 of the
       9 mV allowed), and no neighbour is disturbed, on the extracted cell
       (``signoff sim signoff/tcam16x16.toml cell_write`` at each corner, 2026-12-23)
   * - S1
     - After a long precharge the replica's held key charges MGR, delaying SE: 3.32 ns at ss_hot
     - high
     - 4 um replica footers, faster links, CH buffer and MATCH NMOS
     - search
     - 2.91 ns at ss_hot (CI run at 02fc55d, 2026-12-25)
   * - S2
     - The comparator's flip point moves 49 to 120 mV with its previous answer; the offset rows start the hold latch at mid-rail
     - low
     - the documents say the offset figures leave it out
     - decision
     - 0 wrong (CI at 02fc55d)
   * - S3
     - The VREF generator's decoupling capacitor left N+ Activ 21.7 um from a substrate tie in the middle of its rows (LU.b allows 20 um), in vref, tcam_control and tcam16x16
     - high
     - a ptap column between the two capacitor units of every row
     - the vref tests; the kit's deck (its latchup table) reads LU.b by whole Activ polygon and passes both drawings
     - 10.98 um at most by the tests' sampled measure, and within 11.25 um by a scratch KLayout probe in 0.25 um steps on the built vref and macro (2026-12-26)
