## Bench

Made by `helda bench config/ci_sample.toml` (`make bench`) at commit 2a81be0 on 2026-12-20, at corner tt with 8 workers. The solver and ngspice ran the same delay deck (20 ps slew, 2.88 fF) of each cell 3 times one after the other, and the median wall time of each is given. Every constraint and pulse-width table of each cell was then filled twice without middles or unseen points, once with the first entry bracketed by the solver and once by a coarse bisection in ngspice, and the ngspice runs of each fill, the first bracket included, are divided by the entries.

| cell | ngspice run (s) | solver run (s) | solver over ngspice | ngspice runs per entry, solver bracket | ngspice runs per entry, bisection bracket | solver runs for the brackets |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 0.271 | 0.409 | 1.51 | 6.56 | 6.93 | 100 |
| DHLx1_ASAP7_75t_R | 0.219 | 0.558 | 2.54 | 6.81 | 7.02 | 74 |

Median CPU seconds of one ngspice run by deck kind, kept in `build/bench/bench.json` for the run guard:

| deck kind | median CPU s |
|---|---|
| constraint | 0.332 |
| delay | 0.266 |
| pulse | 0.366 |
