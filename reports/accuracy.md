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
| QN CLK rising_edge cell_rise | 0+0 | 1.11 | 3 of 3 | 0.31 |
| QN CLK rising_edge fall_transition | 0+0 | 0.38 | 3 of 3 | 0.11 |
| QN CLK rising_edge rise_transition | 0+0 | 0.26 | 3 of 3 | 0.14 |

Leakage of each state (pW): the written DC operating point and the abstol at which ngspice found it, the operating point at the default abstol of 1e-12 A, and the quiescent power of a 20 ps transient at the default tolerances, which the energy runs subtract.

| when | written (pW) | abstol (A) | at 1e-12 A (pW) | quiescent (pW) |
|---|---|---|---|---|
| !CLK & !D & !QN | 210.76 | 1e-15 | 212.32 | 189.79 |
| !CLK & !D & QN | 184.96 | 1e-15 | 182.40 | 161.22 |
| !CLK & D & !QN | 195.16 | 1e-15 | 195.16 | 175.28 |
| !CLK & D & QN | 207.20 | 1e-15 | 207.44 | 188.95 |
| CLK & !D & !QN | 172.07 | 1e-15 | 171.45 | 171.85 |
| CLK & !D & QN | 147.90 | 1e-15 | 147.90 | 146.68 |
| CLK & D & !QN | 146.19 | 1e-15 | 146.19 | 146.84 |
| CLK & D & QN | 162.19 | 1e-15 | 161.34 | 161.86 |

## DHLx1_ASAP7_75t_R (written)

| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |
|---|---|---|---|---|
| CLK CLK min_pulse_width rise_constraint | 0+0 | not checked | 3 of 3 | 0.99 |
| D CLK hold_falling fall_constraint | 0+0 | passed | 3 of 3 | 0.38 |
| D CLK hold_falling rise_constraint | 0+0 | passed | 3 of 3 | 0.19 |
| D CLK setup_falling fall_constraint | 0+0 | passed | 3 of 3 | 0.75 |
| D CLK setup_falling rise_constraint | 0+0 | passed | 3 of 3 | 0.38 |
| Q CLK rising_edge cell_fall | 0+0 | 0.96 | 3 of 3 | 0.59 |
| Q CLK rising_edge cell_rise | 0+0 | 0.91 | 3 of 3 | 0.19 |
| Q CLK rising_edge fall_transition | 0+0 | 0.14 | 3 of 3 | 0.12 |
| Q CLK rising_edge rise_transition | 0+0 | 0.11 | 3 of 3 | 0.08 |
| Q D combinational cell_fall | 0+0 | 0.93 | 3 of 3 | 0.53 |
| Q D combinational cell_rise | 0+0 | 0.82 | 3 of 3 | 0.15 |
| Q D combinational fall_transition | 0+0 | 0.20 | 3 of 3 | 0.11 |
| Q D combinational rise_transition | 0+0 | 0.19 | 3 of 3 | 0.07 |

Leakage of each state (pW): the written DC operating point and the abstol at which ngspice found it, the operating point at the default abstol of 1e-12 A, and the quiescent power of a 20 ps transient at the default tolerances, which the energy runs subtract.

| when | written (pW) | abstol (A) | at 1e-12 A (pW) | quiescent (pW) |
|---|---|---|---|---|
| !CLK & !D & !Q | 148.28 | 1e-15 | 148.28 | 121.39 |
| !CLK & !D & Q | 160.81 | 1e-15 | 160.41 | 138.13 |
| !CLK & D & !Q | 162.96 | 1e-15 | 162.96 | 139.48 |
| !CLK & D & Q | 135.69 | 1e-15 | 135.69 | 116.73 |
| CLK & !D & !Q | 145.40 | 1e-15 | 145.34 | 143.34 |
| CLK & D & Q | 140.10 | 1e-15 | 139.87 | 140.11 |

## DLLx1_ASAP7_75t_R (written)

| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |
|---|---|---|---|---|
| CLK CLK min_pulse_width fall_constraint | 0+0 | not checked | 3 of 3 | 1.30 |
| D CLK hold_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.47 |
| D CLK hold_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.47 |
| D CLK setup_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.19 |
| D CLK setup_rising rise_constraint | 1+0 | passed | 3 of 3 | 0.58 |
| Q CLK falling_edge cell_fall | 0+0 | 0.97 | 3 of 3 | 0.48 |
| Q CLK falling_edge cell_rise | 0+0 | 0.98 | 3 of 3 | 0.41 |
| Q CLK falling_edge fall_transition | 0+0 | 0.12 | 3 of 3 | 0.05 |
| Q CLK falling_edge rise_transition | 0+0 | 0.13 | 3 of 3 | 0.10 |
| Q D combinational cell_fall | 0+0 | 0.93 | 3 of 3 | 0.32 |
| Q D combinational cell_rise | 0+0 | 0.82 | 3 of 3 | 0.42 |
| Q D combinational fall_transition | 0+0 | 0.20 | 3 of 3 | 0.04 |
| Q D combinational rise_transition | 0+0 | 0.19 | 3 of 3 | 0.02 |

Leakage of each state (pW): the written DC operating point and the abstol at which ngspice found it, the operating point at the default abstol of 1e-12 A, and the quiescent power of a 20 ps transient at the default tolerances, which the energy runs subtract.

| when | written (pW) | abstol (A) | at 1e-12 A (pW) | quiescent (pW) |
|---|---|---|---|---|
| !CLK & !D & !Q | 162.15 | 1e-15 | 162.62 | 142.28 |
| !CLK & D & Q | 156.98 | 1e-15 | 156.92 | 159.00 |
| CLK & !D & !Q | 135.08 | 1e-15 | 134.26 | 133.44 |
| CLK & !D & Q | 147.32 | 1e-15 | 147.84 | 148.29 |
| CLK & D & !Q | 148.94 | 1e-15 | 149.18 | 149.02 |
| CLK & D & Q | 122.31 | 1e-15 | 122.31 | 123.22 |

## ICGx1_ASAP7_75t_R (written)

| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |
|---|---|---|---|---|
| CLK CLK min_pulse_width fall_constraint | 0+0 | not checked | 3 of 3 | 0.12 |
| CLK CLK min_pulse_width rise_constraint | 0+0 | not checked | 3 of 3 | 0.09 |
| ENA CLK hold_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.48 |
| ENA CLK hold_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| ENA CLK setup_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.19 |
| ENA CLK setup_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.75 |
| GCLK CLK combinational cell_fall | 0+0 | 0.66 | 3 of 3 | 0.59 |
| GCLK CLK combinational cell_rise | 0+0 | 0.57 | 3 of 3 | 0.36 |
| GCLK CLK combinational fall_transition | 0+0 | 0.15 | 3 of 3 | 0.06 |
| GCLK CLK combinational rise_transition | 0+0 | 0.19 | 3 of 3 | 0.02 |
| SE CLK hold_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.21 |
| SE CLK hold_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.84 |
| SE CLK setup_rising fall_constraint | 0+0 | passed | 3 of 3 | 0.47 |
| SE CLK setup_rising rise_constraint | 0+0 | passed | 3 of 3 | 0.97 |

Side-input groups of GCLK CLK combinational fall, delay (ps) at the corner entries (5, 0.72), (5, 46.08), (320, 0.72), (320, 46.08): largest difference from the slowest 1.91%, merged, slowest group 2 characterised (the solver did not propose a merge).

| group | sequence | delay (ps) |
|---|---|---|
| 1 | CLK+ SE+ CLK- CLK+ CLK- (ENA=0 SE=1 + ENA=1 SE=0 + ENA=1 SE=1) | 12.69, 165.93, 48.47, 205.94 |
| 2 | ENA+ CLK+ ENA- CLK- (ENA=0 SE=0) | 12.83, 168.08, 49.41, 206.65 |

Leakage of each state (pW): the written DC operating point and the abstol at which ngspice found it, the operating point at the default abstol of 1e-12 A, and the quiescent power of a 20 ps transient at the default tolerances, which the energy runs subtract.

| when | written (pW) | abstol (A) | at 1e-12 A (pW) | quiescent (pW) |
|---|---|---|---|---|
| !CLK & !ENA & !GCLK & !SE | 234.02 | 1e-15 | 233.44 | 231.14 |
| !CLK & !ENA & !GCLK & SE | 236.17 | 1e-15 | 236.36 | 239.21 |
| !CLK & ENA & !GCLK & !SE | 235.97 | 1e-15 | 235.97 | 240.71 |
| !CLK & ENA & !GCLK & SE | 217.42 | 1e-15 | 219.94 | 223.47 |
| CLK & !ENA & !GCLK & !SE | 234.75 | 1e-15 | 235.04 | 228.05 |
| CLK & !ENA & !GCLK & SE | 230.38 | 1e-15 | 230.67 | 232.02 |
| CLK & !ENA & GCLK & !SE | 295.06 | 1e-15 | 293.79 | 287.41 |
| CLK & !ENA & GCLK & SE | 249.70 | 1e-15 | 249.70 | 251.37 |
| CLK & ENA & !GCLK & !SE | 231.55 | 1e-15 | 232.13 | 233.27 |
| CLK & ENA & !GCLK & SE | 214.84 | 1e-15 | 215.13 | 216.51 |
| CLK & ENA & GCLK & !SE | 251.45 | 1e-15 | 251.45 | 253.09 |
| CLK & ENA & GCLK & SE | 234.35 | 1e-15 | 234.74 | 235.96 |

## SDFHx1_ASAP7_75t_R (written)

| table | added points | middles: largest error (ps) or two-run check | unseen points within bound | worst unseen error (ps) |
|---|---|---|---|---|
| CLK CLK min_pulse_width fall_constraint | 0+0 | not checked | 3 of 3 | 0.75 |
| CLK CLK min_pulse_width rise_constraint | 0+0 | not checked | 3 of 3 | 1.03 |
| D CLK hold_rising when !SE & !SI fall_constraint | 0+0 | passed | 3 of 3 | 0.56 |
| D CLK hold_rising when !SE & !SI rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| D CLK hold_rising when !SE & SI fall_constraint | 0+0 | passed | 3 of 3 | 0.51 |
| D CLK hold_rising when !SE & SI rise_constraint | 0+0 | passed | 3 of 3 | 0.66 |
| D CLK setup_rising when !SE & !SI fall_constraint | 0+0 | passed | 3 of 3 | 0.38 |
| D CLK setup_rising when !SE & !SI rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| D CLK setup_rising when !SE & SI fall_constraint | 0+0 | passed | 3 of 3 | 0.80 |
| D CLK setup_rising when !SE & SI rise_constraint | 0+0 | passed | 3 of 3 | 0.42 |
| QN CLK rising_edge cell_fall | 0+0 | 1.21 | 3 of 3 | 0.58 |
| QN CLK rising_edge cell_rise | 0+0 | 1.12 | 3 of 3 | 0.16 |
| QN CLK rising_edge fall_transition | 0+0 | 0.37 | 3 of 3 | 0.18 |
| QN CLK rising_edge rise_transition | 0+0 | 0.25 | 3 of 3 | 0.15 |
| SE CLK hold_rising when !D & SI fall_constraint | 0+0 | passed | 3 of 3 | 0.51 |
| SE CLK hold_rising when !D & SI rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| SE CLK hold_rising when D & !SI fall_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| SE CLK hold_rising when D & !SI rise_constraint | 0+0 | passed | 3 of 3 | 0.26 |
| SE CLK setup_rising when !D & SI fall_constraint | 0+0 | passed | 3 of 3 | 0.50 |
| SE CLK setup_rising when !D & SI rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| SE CLK setup_rising when D & !SI fall_constraint | 0+0 | passed | 3 of 3 | 0.59 |
| SE CLK setup_rising when D & !SI rise_constraint | 0+0 | passed | 3 of 3 | 0.23 |
| SI CLK hold_rising when !D & SE fall_constraint | 0+0 | passed | 3 of 3 | 0.41 |
| SI CLK hold_rising when !D & SE rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| SI CLK hold_rising when D & SE fall_constraint | 0+0 | passed | 3 of 3 | 0.31 |
| SI CLK hold_rising when D & SE rise_constraint | 0+0 | passed | 3 of 3 | 0.09 |
| SI CLK setup_rising when !D & SE fall_constraint | 0+0 | passed | 3 of 3 | 0.38 |
| SI CLK setup_rising when !D & SE rise_constraint | 0+0 | passed | 3 of 3 | 0.28 |
| SI CLK setup_rising when D & SE fall_constraint | 0+0 | passed | 3 of 3 | 0.57 |
| SI CLK setup_rising when D & SE rise_constraint | 0+0 | passed | 3 of 3 | 0.33 |

Side-input groups of QN CLK rising_edge fall, delay (ps) at the corner entries (5, 0.72), (5, 46.08), (320, 0.72), (320, 46.08): largest difference from the slowest 0.07%, merged, slowest group 4 characterised (the solver proposed a merge).

| group | sequence | delay (ps) |
|---|---|---|
| 1 | CLK+ CLK- D+ CLK+ (D=1 SE=0 SI=0) | 50.06, 218.00, 100.67, 268.72 |
| 2 | CLK+ CLK- D+ SI+ CLK+ (D=1 SE=0 SI=1) | 50.08, 218.02, 100.67, 268.71 |
| 3 | CLK+ CLK- SE+ SI+ CLK+ (D=0 SE=1 SI=1) | 50.03, 218.00, 100.67, 268.72 |
| 4 | CLK+ CLK- SE+ D+ SI+ CLK+ (D=1 SE=1 SI=1) | 50.07, 218.04, 100.66, 268.71 |

Side-input groups of QN CLK rising_edge rise, delay (ps) at the corner entries (5, 0.72), (5, 46.08), (320, 0.72), (320, 46.08): largest difference from the slowest 0.11%, merged, slowest group 2 characterised (the solver proposed a merge).

| group | sequence | delay (ps) |
|---|---|---|
| 1 | D+ CLK+ CLK- D- CLK+ (D=0 SE=0 SI=0) | 50.50, 242.22, 99.71, 291.46 |
| 2 | D+ CLK+ CLK- SE+ CLK+ (D=1 SE=1 SI=0) | 50.51, 242.23, 99.82, 291.56 |
| 3 | SE+ SI+ CLK+ CLK- SE- CLK+ (D=0 SE=0 SI=1) | 50.51, 242.23, 99.82, 291.56 |
| 4 | SE+ SI+ CLK+ CLK- SI- CLK+ (D=0 SE=1 SI=0) | 50.48, 242.21, 99.71, 291.47 |

Side-input groups of D CLK setup_rising fall, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 5.55 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | D+ CLK+ CLK- D- CLK+ (SE=0 SI=0) | 10.04, -40.00, 51.89, -2.06 |
| 2 | D+ CLK+ CLK- SI+ D- CLK+ (SE=0 SI=1) | 15.60, -37.27, 55.73, -0.90 |

Side-input groups of D CLK setup_rising rise, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 0.79 ps, merged, largest group 2 characterised.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | CLK+ CLK- D+ CLK+ (SE=0 SI=0) | 22.37, -2.30, 66.32, 32.48 |
| 2 | CLK+ CLK- SI+ D+ CLK+ (SE=0 SI=1) | 22.36, -2.17, 66.92, 33.26 |

Side-input groups of SI CLK setup_rising fall, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 10.54 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | SE+ SI+ CLK+ CLK- SI- CLK+ (D=0 SE=1) | 7.89, -42.51, 50.18, -4.84 |
| 2 | SE+ D+ SI+ CLK+ CLK- SI- CLK+ (D=1 SE=1) | 14.51, -38.71, 60.73, 3.43 |

Side-input groups of SI CLK setup_rising rise, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 3.23 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | CLK+ CLK- SE+ SI+ CLK+ (D=0 SE=1) | 17.36, -7.76, 56.32, 21.62 |
| 2 | CLK+ CLK- SE+ D+ SI+ CLK+ (D=1 SE=1) | 18.91, -6.19, 59.17, 24.85 |

Side-input groups of SE CLK setup_rising fall, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 69.58 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | CLK+ CLK- SE+ D+ SE- CLK+ (D=1 SI=0) | 37.98, 13.42, 93.06, 67.69 |
| 2 | SE+ SI+ CLK+ CLK- SE- CLK+ (D=0 SI=1) | 11.12, -42.42, 56.11, -1.88 |

Side-input groups of SE CLK setup_rising rise, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 29.99 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | D+ CLK+ CLK- SE+ CLK+ (D=1 SI=0) | 27.79, -25.66, 79.57, 25.51 |
| 2 | CLK+ CLK- SI+ SE+ CLK+ (D=0 SI=1) | 18.28, -6.10, 49.58, 17.22 |

Side-input groups of SI CLK hold_rising fall, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 5.31 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | CLK+ CLK- SE+ SI+ CLK+ SI- (D=0 SE=1) | 6.31, 51.03, -17.44, 28.72 |
| 2 | CLK+ CLK- SE+ D+ SI+ CLK+ SI- (D=1 SE=1) | 4.09, 48.58, -21.11, 23.41 |

Side-input groups of SI CLK hold_rising rise, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 3.42 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | SE+ SI+ CLK+ CLK- SI- CLK+ SI+ (D=0 SE=1) | -8.92, 10.79, -41.44, -15.67 |
| 2 | D+ CLK+ CLK- SE+ CLK+ SI+ (D=1 SE=1) | -10.12, 9.31, -43.71, -19.10 |

Side-input groups of SE CLK hold_rising fall, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 92.64 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | D+ CLK+ CLK- SE+ CLK+ SE- (D=1 SI=0) | -27.88, -10.31, -82.85, -64.39 |
| 2 | CLK+ CLK- SE+ SI+ CLK+ SE- (D=0 SI=1) | 7.68, 52.19, -17.76, 28.26 |

Side-input groups of SE CLK hold_rising rise, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 26.59 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | CLK+ CLK- D+ CLK+ SE+ (D=1 SI=0) | -8.91, 36.09, -59.31, -14.76 |
| 2 | SE+ SI+ CLK+ CLK- SE- CLK+ SE+ (D=0 SI=1) | -9.43, 9.50, -35.79, -12.06 |

Side-input groups of D CLK hold_rising fall, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 1.48 ps, not merged, each group written with its when and the largest without one.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | CLK+ CLK- D+ CLK+ D- (SE=0 SI=0) | 3.47, 48.30, -19.14, 23.69 |
| 2 | CLK+ CLK- D+ SI+ CLK+ D- (SE=0 SI=1) | 2.61, 46.82, -19.40, 23.67 |

Side-input groups of D CLK hold_rising rise, constraint (ps) at the corner entries (5, 5), (5, 320), (320, 5), (320, 320): largest difference from the largest 0.69 ps, merged, largest group 1 characterised.

| group | sequence | constraint (ps) |
|---|---|---|
| 1 | D+ CLK+ CLK- D- CLK+ D+ (SE=0 SI=0) | -12.44, 5.23, -51.80, -26.82 |
| 2 | SE+ SI+ CLK+ CLK- SE- CLK+ D+ (SE=0 SI=1) | -12.44, 5.51, -51.71, -27.51 |

Leakage of each state (pW): the written DC operating point and the abstol at which ngspice found it, the operating point at the default abstol of 1e-12 A, and the quiescent power of a 20 ps transient at the default tolerances, which the energy runs subtract.

| when | written (pW) | abstol (A) | at 1e-12 A (pW) | quiescent (pW) |
|---|---|---|---|---|
| !CLK & !D & !QN & !SE & !SI | 269.77 | 1e-15 | 269.48 | 242.93 |
| !CLK & !D & !QN & !SE & SI | 274.44 | 1e-15 | 273.96 | 257.80 |
| !CLK & !D & !QN & SE & !SI | 256.65 | 1e-15 | 256.65 | 242.22 |
| !CLK & !D & !QN & SE & SI | 253.87 | 1e-15 | 253.87 | 227.39 |
| !CLK & !D & QN & !SE & !SI | 233.54 | 1e-15 | 242.08 | 214.42 |
| !CLK & !D & QN & !SE & SI | 247.92 | 1e-15 | 247.54 | 246.22 |
| !CLK & !D & QN & SE & !SI | 231.20 | 1e-15 | 235.09 | 219.21 |
| !CLK & !D & QN & SE & SI | 265.33 | 1e-15 | 264.84 | 263.19 |
| !CLK & D & !QN & !SE & !SI | 258.61 | 1e-15 | 258.71 | 241.59 |
| !CLK & D & !QN & !SE & SI | 259.81 | 1e-15 | 259.81 | 243.65 |
| !CLK & D & !QN & SE & !SI | 246.03 | 1e-15 | 246.03 | 253.39 |
| !CLK & D & !QN & SE & SI | 254.44 | 1e-15 | 254.05 | 233.39 |
| !CLK & D & QN & !SE & !SI | 269.68 | 1e-15 | 269.49 | 254.85 |
| !CLK & D & QN & !SE & SI | 270.69 | 1e-15 | 270.69 | 252.68 |
| !CLK & D & QN & SE & !SI | 216.75 | 1e-15 | 216.75 | 229.93 |
| !CLK & D & QN & SE & SI | 265.13 | 1e-15 | 265.22 | 248.77 |
| CLK & !D & !QN & !SE & !SI | 208.38 | 1e-15 | 208.09 | 197.51 |
| CLK & !D & !QN & !SE & SI | 182.11 | 1e-15 | 206.72 | 198.16 |
| CLK & !D & !QN & SE & !SI | 198.38 | 1e-12 | 198.38 | 197.35 |
| CLK & !D & !QN & SE & SI | 169.52 | 1e-15 | 169.52 | 170.44 |
| CLK & !D & QN & !SE & !SI | 182.25 | 1e-15 | 177.30 | 182.62 |
| CLK & !D & QN & !SE & SI | 179.01 | 1e-15 | 182.12 | 181.06 |
| CLK & !D & QN & SE & !SI | 176.23 | 1e-15 | 176.23 | 171.60 |
| CLK & !D & QN & SE & SI | 181.17 | 1e-15 | 183.41 | 179.39 |
| CLK & D & !QN & !SE & !SI | 172.34 | 1e-15 | 177.29 | 177.00 |
| CLK & D & !QN & !SE & SI | 177.87 | 1e-15 | 178.46 | 178.38 |
| CLK & D & !QN & SE & !SI | 179.20 | 1e-15 | 179.20 | 187.90 |
| CLK & D & !QN & SE & SI | 172.52 | 1e-15 | 173.88 | 172.92 |
| CLK & D & QN & !SE & !SI | 187.10 | 1e-15 | 188.85 | 189.93 |
| CLK & D & QN & !SE & SI | 191.86 | 1e-12 | 191.86 | 190.35 |
| CLK & D & QN & SE & !SI | 159.98 | 1e-15 | 168.22 | 167.89 |
| CLK & D & QN & SE & SI | 183.40 | 1e-15 | 188.94 | 186.58 |
