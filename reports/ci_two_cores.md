## CI on two cores

`.ci/run` on a clean clone of 546243d with an empty HOME, pinned with `taskset -c 0,1` (2 cores seen, 2 workers). Written by `helda ci-budget` from that run's log (ci_two_cores_546243d.log, which is not committed).

| part | wall seconds |
|---|---|
| install | 39 |
| characterisation | 1407 |
| own checks | 367 |
| signoff | 102 |
| tests | 651 |
| whole run | 2566 |

The characterisation of corner tt took 4858 ngspice runs under a cap of 6000, so 0.290 s a run. The other parts took 1159 s and do not grow with the runs. Within 2700 s the characterisation may take 2700 - 1159 = 1541 s, which is 5321 runs, rounded down to 5300. The run cap of `config/ci_sample.toml` is set to 5300.

The runs accepted 1901261 time points, 391.4 a run. This count does not change with the machine, so it bounds the time of a later sample where the run cap alone does not, and a sample that accepts more than 1.10 times as many points a run fails `tests/test_flow.py`.
