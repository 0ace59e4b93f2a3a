## CI on two cores

`.ci/run` on a clean clone of 56bca57 with an empty HOME, pinned with `taskset -c 0,1` (2 cores seen, 2 workers). Written by `helda ci-budget` from that run's log (ci_two_cores_56bca57.log, which is not committed).

| part | wall seconds |
|---|---|
| install | 44 |
| characterisation | 1444 |
| own checks | 294 |
| signoff | 78 |
| tests | 477 |
| whole run | 2337 |

The characterisation of corner tt took 4871 ngspice runs under a cap of 9900, so 0.296 s a run. The other parts took 893 s and do not grow with the runs. Within 2700 s the characterisation may take 2700 - 893 = 1807 s, which is 6095 runs, rounded down to 6000. The run cap of `config/ci_sample.toml` is set to 6000.
