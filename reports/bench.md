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
