# Budget of config/ci_sample.toml at tt

Made by `helda characterise config/ci_sample.toml` with 6 workers.

| figure | value |
|---|---|
| ngspice runs, reruns included | 4698 |
| cap of the configuration | 5000 |
| runs that needed a rerun | 89 |
| ngspice CPU seconds | 2744 |
| wall seconds | 397 |

| deck kind | runs | median CPU s |
|---|---|---|
| capacitance | 8 | 0.26 |
| constraint | 3538 | 0.45 |
| delay | 553 | 0.48 |
| leakage | 28 | 0.07 |
| pulse | 571 | 0.68 |

Constraint and pulse-width entries took 6.68 ngspice runs each on average in their first fill (2759 runs for 413 entries). The bracket of each table's first entry came from the solver's estimate (174 solver runs). Relaxed runs, middles and unseen points are not counted here.

| table | ngspice runs | first fill | first bracket | solver runs |
|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R CLK CLK min_pulse_width fall_constraint | 182 | 57 | 0 | 24 |
| DFFHQNx1_ASAP7_75t_R CLK CLK min_pulse_width rise_constraint | 188 | 58 | 0 | 24 |
| DFFHQNx1_ASAP7_75t_R D CLK setup_rising rise_constraint | 429 | 315 | 0 | 13 |
| DFFHQNx1_ASAP7_75t_R D CLK hold_rising fall_constraint | 416 | 298 | 0 | 13 |
| DFFHQNx1_ASAP7_75t_R D CLK setup_rising fall_constraint | 446 | 328 | 0 | 13 |
| DFFHQNx1_ASAP7_75t_R D CLK hold_rising rise_constraint | 433 | 321 | 0 | 13 |
| DHLx1_ASAP7_75t_R CLK CLK min_pulse_width rise_constraint | 198 | 63 | 0 | 24 |
| DHLx1_ASAP7_75t_R D CLK setup_falling rise_constraint | 460 | 348 | 0 | 13 |
| DHLx1_ASAP7_75t_R D CLK hold_falling fall_constraint | 409 | 313 | 0 | 12 |
| DHLx1_ASAP7_75t_R D CLK setup_falling fall_constraint | 441 | 329 | 0 | 13 |
| DHLx1_ASAP7_75t_R D CLK hold_falling rise_constraint | 425 | 329 | 0 | 12 |

| cell | solver runs that screened its arcs | arcs dropped by the solver |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 10 | none |
| DHLx1_ASAP7_75t_R | 10 | none |

## Bench

Made by `helda bench config/ci_sample.toml` (`make bench`) at tt with 8 workers. The solver and ngspice ran the same delay deck (20 ps slew, 2.88 fF) of each cell 3 times one after the other, and the median wall time of each is given. Every constraint and pulse-width table of each cell was then filled twice without middles or unseen points, once with the first entry bracketed by the solver and once by a coarse bisection in ngspice, and the ngspice runs of each fill, the first bracket included, are divided by the entries.

| cell | ngspice run (s) | solver run (s) | solver over ngspice | ngspice runs per entry, solver bracket | ngspice runs per entry, bisection bracket | solver runs for the brackets |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 0.471 | 0.479 | 1.02 | 6.56 | 6.93 | 100 |
| DHLx1_ASAP7_75t_R | 0.268 | 0.300 | 1.12 | 6.81 | 7.02 | 74 |

Median CPU seconds of one ngspice run by deck kind, kept in `build/bench/bench.json` for the run guard:

| deck kind | median CPU s |
|---|---|
| constraint | 0.309 |
| delay | 0.260 |
| pulse | 0.354 |

## CI on two cores

`helda ci-budget` has not read a two-core CI log yet.
