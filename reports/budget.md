# Budget of config/ci_sample.toml at tt

Made by `helda characterise config/ci_sample.toml` with 2 workers.

| figure | value |
|---|---|
| ngspice runs started by this command, reruns included | 4883 |
| results reused from earlier commands | 0 |
| cap of the configuration | 5300 |
| runs that needed a rerun | 89 |
| accepted time points of the runs started by this command | 2792732 |
| ngspice CPU seconds | 3063 |
| wall seconds | 988 |

| deck kind | runs | median CPU s |
|---|---|---|
| capacitance | 28 | 0.49 |
| constraint | 3538 | 0.40 |
| delay | 546 | 1.91 |
| leakage | 42 | 0.06 |
| power | 154 | 1.14 |
| pulse | 575 | 0.22 |

Constraint and pulse-width entries took 6.68 ngspice runs each on average in their first fill (2760 runs for 413 entries). The bracket of each table's first entry came from the solver's estimate (174 solver runs). Relaxed runs, middles and unseen points are not counted here.

| table | ngspice runs | first fill | first bracket | solver runs |
|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R CLK CLK min_pulse_width fall_constraint | 182 | 57 | 0 | 24 |
| DFFHQNx1_ASAP7_75t_R CLK CLK min_pulse_width rise_constraint | 184 | 58 | 0 | 24 |
| DFFHQNx1_ASAP7_75t_R D CLK hold_rising fall_constraint | 414 | 298 | 0 | 13 |
| DFFHQNx1_ASAP7_75t_R D CLK hold_rising rise_constraint | 433 | 321 | 0 | 13 |
| DFFHQNx1_ASAP7_75t_R D CLK setup_rising fall_constraint | 454 | 336 | 0 | 13 |
| DFFHQNx1_ASAP7_75t_R D CLK setup_rising rise_constraint | 428 | 316 | 0 | 13 |
| DHLx1_ASAP7_75t_R CLK CLK min_pulse_width rise_constraint | 202 | 63 | 0 | 24 |
| DHLx1_ASAP7_75t_R D CLK hold_falling fall_constraint | 409 | 313 | 0 | 12 |
| DHLx1_ASAP7_75t_R D CLK hold_falling rise_constraint | 428 | 332 | 0 | 12 |
| DHLx1_ASAP7_75t_R D CLK setup_falling fall_constraint | 452 | 340 | 0 | 13 |
| DHLx1_ASAP7_75t_R D CLK setup_falling rise_constraint | 438 | 326 | 0 | 13 |

| cell | solver runs that screened its arcs | arcs dropped by the solver |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 10 | none |
| DHLx1_ASAP7_75t_R | 10 | none |

## Bench

Made by `helda bench config/ci_sample.toml` (`make bench`) at commit c1cd4e3 with uncommitted changes on 2026-12-21, at corner tt with 6 workers. The solver and ngspice ran the same delay deck (20 ps slew, 2.88 fF) of each cell 3 times one after the other, and the median wall time of each is given. Every constraint and pulse-width table of each cell was then filled twice without middles or unseen points, once with the first entry bracketed by the solver and once by a coarse bisection in ngspice, and the ngspice runs of each fill, the first bracket included, are divided by the entries.

| cell | ngspice run (s) | solver run (s) | solver over ngspice | ngspice runs per entry, solver bracket | ngspice runs per entry, bisection bracket | solver runs for the brackets |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 0.424 | 0.493 | 1.16 | 6.56 | 6.93 | 100 |
| DHLx1_ASAP7_75t_R | 0.233 | 0.347 | 1.49 | 6.75 | 7.16 | 74 |

The median CPU seconds of one finished ngspice run of each deck kind are given for reference. They set no run guard and no largest step.

| deck kind | median CPU s |
|---|---|
| constraint | 0.358 |
| delay | 0.365 |
| pulse | 0.376 |

## CI on two cores

`.ci/run` on a clean clone of 4b7da11 with an empty HOME, pinned with `taskset -c 0,1` (2 cores seen, 2 workers). Written by `helda ci-budget` from that run's log (ci_two_cores_4b7da11.log, which is not committed).

| part | wall seconds |
|---|---|
| install | 28 |
| characterisation | 791 |
| own checks | 152 |
| signoff | 57 |
| tests | 565 |
| whole run | 1593 |

The characterisation of corner tt took 4883 ngspice runs under a cap of 5300, so 0.162 s a run. The other parts took 802 s and do not grow with the runs. Within 2700 s the characterisation may take 2700 - 802 = 1898 s, which is 11717 runs, rounded down to 11700. The run cap of `config/ci_sample.toml` is set to 11700.

The runs accepted 2792732 time points, 571.9 a run. This count does not change with the machine, so it bounds the time of a later sample where the run cap alone does not, and a sample that accepts more than 1.10 times as many points a run fails `tests/test_flow.py`.
