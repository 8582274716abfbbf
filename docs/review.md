# Review table

One row for each finding of the design review of the first plan, with the test or run that would
show it again and its last result. Last results are from the landing of the ternary cell
(`make test` and `signoff run signoff/tcam16x16.toml`, 2026-12-23).

| # | Finding | Shown by | Last result |
|---|---|---|---|
| O1 | The delay figure cannot see the array | search bench with a replica-timed SE, and the long_pulldown fault | not built yet |
| O2 | MATCH has no defined start | array benches with each hold latch set opposite to the expected result | not built yet |
| O3 | sa_input_mismatch cannot break the decision | decision deck and the sa_input_mismatch fault | not built yet |
| O4 | The energy window misses the recharge | energy bench integrating from one CH rising edge to the next | not built yet |
| O5 | The pattern bench was outside the budget | pattern bench with 8 ns cycles and generated expectations | not built yet |
| L1 | long_pulldown cannot fail the delay row | the long_pulldown fault | not built yet |
| L2 | No input-pair mismatch breaks a full-swing decision | the sa_input_mismatch fault, ratio from a sweep | not built yet |
| L3 | A word mixing X with 0 or 1 passes through QA = QB = 1 | cell_truth writes every X with the two-pulse sequence, and a 1 and a 0 are each overwritten by X; the array pattern with 0-to-1 and 1-to-0 next to an X is not built | cell_truth: 0 wrong at tt, ss_hot and ff_cold; the pattern row is not built yet |
| L4 | Power-up leaves the other words unknown | cell_truth starts the cell at QA = QB = 1 and its first write clears it; the array initialisation is not built | cell_truth: 0 wrong at every corner; the array is not built yet |
| L5 | A finger below the kit minimum passes the range check | tests/test_fields.py: 0.295 and 0.30 um a finger, 0.25 um in 4 fingers and 1.0 um in 3 fingers, for both devices; tests/test_tcam_cell.py: `--wn 0.295u` refused with nothing written | pass |
| B1 | Search energy is about twice the limit | energy bench with the CH footer in each reset path | not built yet |
| B2 | A short array run takes too long | array benches with `uic` and a 20 ps step | not built yet |
| B3 | The pattern bench cannot finish in one run's time limit | pattern bench with 2 ns word-line pulses and `minutes` set | not built yet |
| B4 | Faults and own checks repeat the array work | decision deck over the SE window, no own check re-simulating the array | not built yet |
| B5 | CI cannot end within 60 minutes on 2 cores | CI time and core count printed by `.ci/run` | 1 configuration; time and cores of this landing are in its closing note |
