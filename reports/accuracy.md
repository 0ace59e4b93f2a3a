# Accuracy of config/asap7_seq_r.toml at tt

Made by `helda characterise config/asap7_seq_r.toml`. Each table was checked at the geometric middle of every interval (delay and slew: interpolated against ngspice; constraints: two runs, pass at the interpolated value plus the bound and fail at it less the bound) and at 3 unseen points drawn with seed 7 from its interior, simulated afresh. The bound is 5% or 2 ps, whichever is larger.

## DFFHQNx1_ASAP7_75t_R (written)

| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |
|---|---|---|---|---|
| CLK CLK min_pulse_width fall_constraint | 0+0 | not checked | 3 of 3 | 0.38 |
| CLK CLK min_pulse_width rise_constraint | 0+0 | not checked | 3 of 3 | 0.09 |
| D CLK hold_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.09 |
| D CLK hold_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.47 |
| D CLK setup_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.32 |
| D CLK setup_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| QN CLK rising_edge cell_fall | 0+0 | 1.20 | 3 of 3 | 0.83 |
| QN CLK rising_edge cell_rise | 0+0 | 1.12 | 3 of 3 | 0.32 |
| QN CLK rising_edge fall_transition | 0+0 | 0.40 | 3 of 3 | 0.10 |
| QN CLK rising_edge rise_transition | 0+0 | 0.38 | 3 of 3 | 0.16 |

## DHLx1_ASAP7_75t_R (written)

| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |
|---|---|---|---|---|
| CLK CLK min_pulse_width rise_constraint | 0+0 | not checked | 3 of 3 | 0.99 |
| D CLK hold_falling fall_constraint | 0+0 | passed | 3 of 3 | 0.38 |
| D CLK hold_falling rise_constraint | 0+0 | passed | 3 of 3 | 0.19 |
| D CLK setup_falling fall_constraint | 0+0 | passed | 3 of 3 | 0.75 |
| D CLK setup_falling rise_constraint | 0+0 | passed | 3 of 3 | 0.38 |
| Q CLK rising_edge cell_fall | 0+0 | 0.96 | 3 of 3 | 0.68 |
| Q CLK rising_edge cell_rise | 0+0 | 0.89 | 3 of 3 | 0.14 |
| Q CLK rising_edge fall_transition | 0+0 | 0.63 | 3 of 3 | 0.17 |
| Q CLK rising_edge rise_transition | 0+0 | 0.35 | 3 of 3 | 0.04 |
| Q D combinational cell_fall | 0+0 | 0.92 | 3 of 3 | 0.57 |
| Q D combinational cell_rise | 0+0 | 0.83 | 3 of 3 | 0.16 |
| Q D combinational fall_transition | 0+0 | 0.69 | 3 of 3 | 0.12 |
| Q D combinational rise_transition | 0+0 | 0.54 | 3 of 3 | 0.22 |

## DLLx1_ASAP7_75t_R (written)

| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |
|---|---|---|---|---|
| CLK CLK min_pulse_width fall_constraint | 0+0 | not checked | 3 of 3 | 1.30 |
| D CLK hold_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.47 |
| D CLK hold_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.47 |
| D CLK setup_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.09 |
| D CLK setup_rising rise_constraint | 1+0 | passed | 3 of 3 | 0.58 |
| Q CLK falling_edge cell_fall | 0+0 | 0.97 | 3 of 3 | 0.45 |
| Q CLK falling_edge cell_rise | 0+0 | 0.97 | 3 of 3 | 0.50 |
| Q CLK falling_edge fall_transition | 0+0 | 0.55 | 3 of 3 | 0.15 |
| Q CLK falling_edge rise_transition | 0+0 | 0.38 | 3 of 3 | 0.11 |
| Q D combinational cell_fall | 0+0 | 0.92 | 3 of 3 | 0.32 |
| Q D combinational cell_rise | 0+0 | 0.82 | 3 of 3 | 0.42 |
| Q D combinational fall_transition | 0+0 | 0.71 | 3 of 3 | 0.43 |
| Q D combinational rise_transition | 0+0 | 0.51 | 3 of 3 | 0.22 |

## ICGx1_ASAP7_75t_R (written)

| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |
|---|---|---|---|---|
| CLK CLK min_pulse_width fall_constraint | 0+0 | not checked | 3 of 3 | 0.12 |
| CLK CLK min_pulse_width rise_constraint | 0+0 | not checked | 3 of 3 | 0.09 |
| ENA CLK hold_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.47 |
| ENA CLK hold_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| ENA CLK setup_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.19 |
| ENA CLK setup_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.75 |
| GCLK CLK combinational cell_fall | 0+0 | 0.63 | 3 of 3 | 0.57 |
| GCLK CLK combinational cell_rise | 0+0 | 0.60 | 3 of 3 | 0.35 |
| GCLK CLK combinational fall_transition | 0+0 | 0.42 | 3 of 3 | 0.07 |
| GCLK CLK combinational rise_transition | 0+0 | 0.48 | 3 of 3 | 0.13 |
| SE CLK hold_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.21 |
| SE CLK hold_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.84 |
| SE CLK setup_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.47 |
| SE CLK setup_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.97 |

Side-input groups of GCLK CLK combinational fall, delay (ps) at the corner entries (5, 0.72), (5, 46.08), (320, 0.72), (320, 46.08): largest difference from the slowest 1.75%, merged, slowest group 2 characterised.

| group | sequence | delays (ps) |
|---|---|---|
| 1 | CLK+ SE+ CLK- CLK+ CLK- | 12.83, 165.88, 48.47, 205.99 |
| 2 | ENA+ CLK+ ENA- CLK- | 12.94, 168.01, 49.34, 206.69 |
