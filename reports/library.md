# Library sign-off

`signoff run signoff/helda_library.toml` (`make library-signoff`) ran on 2026-12-21 at commit 11fd02a on the library that `helda characterise config/asap7_seq_r.toml --build build/library --corner tt` (`make library`) wrote. This file was rendered from `build/signoff/helda_library/report.json` and `build/library/reports/characterise_tt.json` by `helda library-report`.

Verdict: SIGNOFF FAIL.

| check | result | items passed | notes |
|---|---|---|---|
| lock | pass | 2 of 2 |  |
| logic | pass | 10 of 10 |  |
| liberty | pass | 24 of 24 |  |
| arcs | fail | 167 of 168 | not simulated, since no allowed input sequence shows them: ICGx1_ASAP7_75t_R pulse/CLK-CLK/rise; compared only roughly, so a tighter bound is the project's to prove: setup, hold, pulse, capacitance, leakage, energy |
| reference | pass | 1 of 1 | corner tt: constraints, whose definitions vary, are 14% from the kit's at the median and are not judged here |
| spec | n/a | 0 of 0 | the configuration has no [[spec]] row or [[bench]] |
| rebuilt | pass | 1 of 1 |  |
| goals | n/a | 0 of 0 | no [[goal]] has a bound |
| faults | pass | 2 of 2 |  |

| figure | value |
|---|---|
| kit_median_error_tt_constraints_pct | 14.41% |
| kit_median_error_tt_plain_pct | 3.47% |

Cells written at tt: DFFHQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R. Left out: none. The characterisation started 1311 ngspice runs and reused 22390 finished ones from its store. The worst of its 240 unseen points is 1.30 ps off the table, in DLLx1_ASAP7_75t_R CLK CLK min_pulse_width fall_constraint.
