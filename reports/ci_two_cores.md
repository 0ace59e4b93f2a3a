## CI on two cores

`.ci/run` on a clean clone of d2db46b with an empty HOME, pinned with `taskset -c 0,1` (2 cores seen, 2 workers). Written by `helda ci-budget` from that run's log (ci_two_cores_d2db46b.log, which is not committed).

| part | wall seconds |
|---|---|
| install | 38 |
| characterisation | 1051 |
| own checks | 289 |
| signoff | 37 |
| tests | 114 |
| whole run | 1529 |

The characterisation of corner tt took 4695 ngspice runs under a cap of 5000, so 0.224 s a run. The other parts took 478 s and do not grow with the runs. Within 2700 s the characterisation may take 2700 - 478 = 2222 s, which is 9926 runs, rounded down to 9900. The run cap of `config/ci_sample.toml` is set to 9900.
