# Budget of config/ci_sample.toml at tt

Made by `helda characterise config/ci_sample.toml` with 8 workers.

| figure | value |
|---|---|
| ngspice runs, reruns included | 4846 |
| cap of the configuration | 5000 |
| runs that needed a rerun | 88 |
| ngspice CPU seconds | 1879 |
| wall seconds | 271 |

| deck kind | runs | median CPU s |
|---|---|---|
| capacitance | 8 | 0.14 |
| constraint | 3632 | 0.31 |
| delay | 553 | 0.52 |
| leakage | 28 | 0.07 |
| pulse | 625 | 0.35 |

Constraint and pulse-width entries took 6.66 ngspice runs each on average in their first fill (2752 runs for 413 entries), not counting relaxed runs, the coarse bracket of each table's first entry, middles and unseen points.

| table | runs |
|---|---|
| DFFHQNx1_ASAP7_75t_R CLK CLK min_pulse_width fall_constraint | 196 |
| DFFHQNx1_ASAP7_75t_R CLK CLK min_pulse_width rise_constraint | 206 |
| DFFHQNx1_ASAP7_75t_R D CLK setup_rising rise_constraint | 443 |
| DFFHQNx1_ASAP7_75t_R D CLK hold_rising fall_constraint | 430 |
| DFFHQNx1_ASAP7_75t_R D CLK setup_rising fall_constraint | 463 |
| DFFHQNx1_ASAP7_75t_R D CLK hold_rising rise_constraint | 450 |
| DHLx1_ASAP7_75t_R CLK CLK min_pulse_width rise_constraint | 220 |
| DHLx1_ASAP7_75t_R D CLK setup_falling rise_constraint | 464 |
| DHLx1_ASAP7_75t_R D CLK hold_falling fall_constraint | 421 |
| DHLx1_ASAP7_75t_R D CLK setup_falling fall_constraint | 448 |
| DHLx1_ASAP7_75t_R D CLK hold_falling rise_constraint | 435 |
