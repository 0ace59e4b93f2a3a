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
