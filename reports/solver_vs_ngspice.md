# Solver against ngspice

Made by `helda compare solver DFFHQNx1 DHLx1 DLLx1 ICGx1 SDFHx1` on config/asap7_seq_r.toml at tt, after `helda characterise config/asap7_seq_r.toml`. Each delay and slew row is one deck run in ngspice and in the solver at the four corner entries and the middle entry of the table, and the bound is 5% or 2 ps, whichever is larger. Each setup, hold and pulse-width row is the solver's own search at the same entry against the entry that ngspice found in the flow (pulse widths at the first, middle and last entry of their one axis), and the bound is 3 ps. A table written under a `when` is compared for its own side-input group, and a table without `when` of an edge whose groups were merged or split for the group that it holds (the slowest or largest in the summary's merge record). The ngspice runs of the delay rows are kept under `build/compare/tt/`.

| cell | quantity | rows | within bound | worst error | at |
|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | delay | 10 | 10 | 0.36 ps of 2.44 | QN CLK rising_edge cell_rise (5, 0.72) |
| DFFHQNx1_ASAP7_75t_R | slew | 10 | 10 | 3.55 ps of 16.32 | QN CLK rising_edge fall_transition (5, 46.08) |
| DFFHQNx1_ASAP7_75t_R | setup | 10 | 10 | 0.46 ps of 3.00 | D CLK setup_rising rise_constraint (320, 5) |
| DFFHQNx1_ASAP7_75t_R | hold | 10 | 10 | 1.03 ps of 3.00 | D CLK hold_rising fall_constraint (320, 5) |
| DFFHQNx1_ASAP7_75t_R | pulse | 6 | 6 | 0.33 ps of 3.00 | CLK CLK min_pulse_width rise_constraint (5) |
| DHLx1_ASAP7_75t_R | delay | 20 | 20 | 0.35 ps of 2.00 | Q CLK rising_edge cell_rise (5, 0.72) |
| DHLx1_ASAP7_75t_R | slew | 20 | 20 | 0.41 ps of 2.00 | Q D combinational rise_transition (320, 0.72) |
| DHLx1_ASAP7_75t_R | setup | 10 | 10 | 2.03 ps of 3.00 | D CLK setup_falling fall_constraint (5, 320) |
| DHLx1_ASAP7_75t_R | hold | 10 | 10 | 0.73 ps of 3.00 | D CLK hold_falling fall_constraint (320, 5) |
| DHLx1_ASAP7_75t_R | pulse | 3 | 3 | 0.26 ps of 3.00 | CLK CLK min_pulse_width rise_constraint (5) |
| DLLx1_ASAP7_75t_R | delay | 20 | 20 | 0.32 ps of 2.19 | Q CLK falling_edge cell_fall (5, 0.72) |
| DLLx1_ASAP7_75t_R | slew | 20 | 20 | 0.41 ps of 2.00 | Q D combinational rise_transition (320, 0.72) |
| DLLx1_ASAP7_75t_R | setup | 10 | 10 | 0.71 ps of 3.00 | D CLK setup_rising rise_constraint (5, 320) |
| DLLx1_ASAP7_75t_R | hold | 10 | 10 | 0.42 ps of 3.00 | D CLK hold_rising rise_constraint (320, 5) |
| DLLx1_ASAP7_75t_R | pulse | 3 | 3 | 0.21 ps of 3.00 | CLK CLK min_pulse_width fall_constraint (320) |
| ICGx1_ASAP7_75t_R | delay | 10 | 10 | 0.37 ps of 2.00 | GCLK CLK combinational cell_rise (320, 0.72) |
| ICGx1_ASAP7_75t_R | slew | 10 | 10 | 0.51 ps of 2.00 | GCLK CLK combinational rise_transition (320, 0.72) |
| ICGx1_ASAP7_75t_R | setup | 20 | 20 | 0.53 ps of 3.00 | SE CLK setup_rising rise_constraint (5, 5) |
| ICGx1_ASAP7_75t_R | hold | 20 | 20 | 0.53 ps of 3.00 | ENA CLK hold_rising fall_constraint (40, 40) |
| ICGx1_ASAP7_75t_R | pulse | 6 | 6 | 0.98 ps of 3.00 | CLK CLK min_pulse_width fall_constraint (40) |
| SDFHx1_ASAP7_75t_R | delay | 10 | 10 | 0.41 ps of 2.53 | QN CLK rising_edge cell_rise (5, 0.72) |
| SDFHx1_ASAP7_75t_R | slew | 10 | 10 | 3.54 ps of 16.33 | QN CLK rising_edge fall_transition (5, 46.08) |
| SDFHx1_ASAP7_75t_R | setup | 60 | 60 | 0.76 ps of 3.00 | D CLK setup_rising when !SE & SI rise_constraint (5, 5) |
| SDFHx1_ASAP7_75t_R | hold | 60 | 60 | 0.87 ps of 3.00 | D CLK hold_rising when !SE & SI fall_constraint (320, 5) |
| SDFHx1_ASAP7_75t_R | pulse | 6 | 6 | 0.55 ps of 3.00 | CLK CLK min_pulse_width rise_constraint (5) |

| cell | table | index_1 | index_2 | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | verdict | ngspice figure |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 5 | - | 25.87 | 25.89 | 0.02 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 40 | - | 36.55 | 36.32 | 0.23 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 320 | - | 87.78 | 87.72 | 0.06 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 5 | - | 36.36 | 36.02 | 0.33 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 40 | - | 41.69 | 41.51 | 0.19 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 320 | - | 102.82 | 102.73 | 0.08 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 5 | 5 | 11.67 | 11.48 | 0.18 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 5 | 320 | 55.93 | 55.50 | 0.43 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 40 | 40 | 15.99 | 15.68 | 0.31 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 320 | 5 | -9.64 | -8.60 | 1.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 320 | 320 | 42.91 | 43.14 | 0.23 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 5 | 5 | -3.97 | -3.97 | 0.01 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 5 | 320 | 15.59 | 15.47 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 40 | 40 | -5.16 | -4.69 | 0.47 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 320 | 5 | -28.09 | -27.84 | 0.25 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 320 | 320 | -5.22 | -5.21 | 0.01 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 5 | 5 | 2.68 | 2.72 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 5 | 320 | -47.50 | -47.25 | 0.26 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 40 | 40 | -0.66 | -0.48 | 0.18 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 320 | 5 | 42.59 | 42.72 | 0.13 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 320 | 320 | -14.14 | -14.20 | 0.06 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 5 | 5 | 9.80 | 10.21 | 0.41 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 5 | 320 | -13.35 | -13.19 | 0.16 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 40 | 40 | 10.00 | 9.76 | 0.24 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 320 | 5 | 41.60 | 42.06 | 0.46 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 320 | 320 | 9.75 | 9.74 | 0.01 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 5 | 0.72 | 48.17 | 47.87 | 0.30 | 2.41 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00001 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 5 | 46.08 | 215.83 | 215.09 | 0.73 | 10.79 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00002 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 40 | 5.76 | 85.66 | 85.21 | 0.45 | 4.28 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00005 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 320 | 0.72 | 97.95 | 97.66 | 0.29 | 4.90 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00003 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 320 | 46.08 | 265.66 | 264.95 | 0.71 | 13.28 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00004 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 5 | 0.72 | 48.90 | 48.54 | 0.36 | 2.44 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00006 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 5 | 46.08 | 240.42 | 239.73 | 0.69 | 12.02 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00007 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 40 | 5.76 | 85.99 | 85.55 | 0.44 | 4.30 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00010 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 320 | 0.72 | 97.28 | 97.10 | 0.18 | 4.86 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00008 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 320 | 46.08 | 288.84 | 288.29 | 0.55 | 14.44 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00009 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 5 | 0.72 | 19.66 | 19.72 | 0.06 | 2.00 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00001 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 5 | 46.08 | 326.35 | 322.79 | 3.55 | 16.32 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00002 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 40 | 5.76 | 55.22 | 54.87 | 0.35 | 2.76 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00005 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 320 | 0.72 | 19.81 | 19.95 | 0.14 | 2.00 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00003 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 320 | 46.08 | 326.36 | 322.81 | 3.55 | 16.32 | within | run DFFHQNx1_ASAP7_75t_R_solver_fall_00004 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 5 | 0.72 | 18.48 | 18.46 | 0.02 | 2.00 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00006 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 5 | 46.08 | 413.04 | 411.41 | 1.63 | 20.65 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00007 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 40 | 5.76 | 62.21 | 61.97 | 0.24 | 3.11 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00010 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 320 | 0.72 | 18.52 | 18.47 | 0.04 | 2.00 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00008 |
| DFFHQNx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 320 | 46.08 | 413.04 | 411.41 | 1.63 | 20.65 | within | run DFFHQNx1_ASAP7_75t_R_solver_rise_00009 |
| DHLx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 5 | - | 22.83 | 22.57 | 0.26 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 40 | - | 36.08 | 36.10 | 0.02 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 320 | - | 98.12 | 98.18 | 0.05 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling fall_constraint | 5 | 5 | -8.27 | -8.20 | 0.06 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling fall_constraint | 5 | 320 | 10.76 | 10.69 | 0.06 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling fall_constraint | 40 | 40 | -10.64 | -10.40 | 0.24 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling fall_constraint | 320 | 5 | -41.67 | -40.94 | 0.73 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling fall_constraint | 320 | 320 | -15.56 | -15.56 | 0.00 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling rise_constraint | 5 | 5 | 2.97 | 3.00 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling rise_constraint | 5 | 320 | 51.87 | 51.67 | 0.20 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling rise_constraint | 40 | 40 | 6.27 | 6.46 | 0.19 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling rise_constraint | 320 | 5 | -33.63 | -33.09 | 0.54 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK hold_falling rise_constraint | 320 | 320 | 23.06 | 23.27 | 0.21 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling fall_constraint | 5 | 5 | 13.24 | 13.28 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling fall_constraint | 5 | 320 | 22.55 | 24.59 | 2.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling fall_constraint | 40 | 40 | 16.10 | 15.86 | 0.25 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling fall_constraint | 320 | 5 | 53.14 | 53.27 | 0.13 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling fall_constraint | 320 | 320 | 26.16 | 26.13 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling rise_constraint | 5 | 5 | 0.71 | 0.15 | 0.56 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling rise_constraint | 5 | 320 | -47.40 | -47.13 | 0.27 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling rise_constraint | 40 | 40 | -2.33 | -2.69 | 0.37 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling rise_constraint | 320 | 5 | 41.21 | 40.97 | 0.24 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | D CLK setup_falling rise_constraint | 320 | 320 | -16.32 | -16.62 | 0.30 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_fall | 5 | 0.72 | 34.48 | 34.14 | 0.34 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_fall_00001 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_fall | 5 | 46.08 | 192.77 | 192.23 | 0.54 | 9.64 | within | run DHLx1_ASAP7_75t_R_solver_fall_00002 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_fall | 40 | 5.76 | 64.95 | 64.52 | 0.42 | 3.25 | within | run DHLx1_ASAP7_75t_R_solver_fall_00005 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_fall | 320 | 0.72 | 83.58 | 83.35 | 0.23 | 4.18 | within | run DHLx1_ASAP7_75t_R_solver_fall_00003 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_fall | 320 | 46.08 | 242.34 | 241.86 | 0.48 | 12.12 | within | run DHLx1_ASAP7_75t_R_solver_fall_00004 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_rise | 5 | 0.72 | 36.94 | 36.59 | 0.35 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_rise_00006 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_rise | 5 | 46.08 | 223.17 | 222.14 | 1.04 | 11.16 | within | run DHLx1_ASAP7_75t_R_solver_rise_00007 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_rise | 40 | 5.76 | 69.61 | 69.19 | 0.42 | 3.48 | within | run DHLx1_ASAP7_75t_R_solver_rise_00010 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_rise | 320 | 0.72 | 83.21 | 82.74 | 0.46 | 4.16 | within | run DHLx1_ASAP7_75t_R_solver_rise_00008 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge cell_rise | 320 | 46.08 | 269.48 | 268.34 | 1.15 | 13.47 | within | run DHLx1_ASAP7_75t_R_solver_rise_00009 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge fall_transition | 5 | 0.72 | 11.89 | 11.93 | 0.04 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_fall_00001 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge fall_transition | 5 | 46.08 | 321.26 | 319.45 | 1.81 | 16.06 | within | run DHLx1_ASAP7_75t_R_solver_fall_00002 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge fall_transition | 40 | 5.76 | 45.40 | 45.33 | 0.07 | 2.27 | within | run DHLx1_ASAP7_75t_R_solver_fall_00005 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge fall_transition | 320 | 0.72 | 13.07 | 13.19 | 0.12 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_fall_00003 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge fall_transition | 320 | 46.08 | 321.30 | 319.47 | 1.83 | 16.07 | within | run DHLx1_ASAP7_75t_R_solver_fall_00004 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge rise_transition | 5 | 0.72 | 12.63 | 12.51 | 0.12 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_rise_00006 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge rise_transition | 5 | 46.08 | 412.88 | 409.17 | 3.70 | 20.64 | within | run DHLx1_ASAP7_75t_R_solver_rise_00007 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge rise_transition | 40 | 5.76 | 56.09 | 55.68 | 0.41 | 2.80 | within | run DHLx1_ASAP7_75t_R_solver_rise_00010 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge rise_transition | 320 | 0.72 | 12.60 | 12.49 | 0.11 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_rise_00008 |
| DHLx1_ASAP7_75t_R | Q CLK rising_edge rise_transition | 320 | 46.08 | 412.88 | 409.17 | 3.71 | 20.64 | within | run DHLx1_ASAP7_75t_R_solver_rise_00009 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_fall | 5 | 0.72 | 25.73 | 25.55 | 0.19 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_fall_00011 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_fall | 5 | 46.08 | 184.04 | 183.63 | 0.41 | 9.20 | within | run DHLx1_ASAP7_75t_R_solver_fall_00012 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_fall | 40 | 5.76 | 53.85 | 53.66 | 0.19 | 2.69 | within | run DHLx1_ASAP7_75t_R_solver_fall_00015 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_fall | 320 | 0.72 | 67.58 | 67.42 | 0.15 | 3.38 | within | run DHLx1_ASAP7_75t_R_solver_fall_00013 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_fall | 320 | 46.08 | 229.38 | 229.01 | 0.37 | 11.47 | within | run DHLx1_ASAP7_75t_R_solver_fall_00014 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_rise | 5 | 0.72 | 21.98 | 21.79 | 0.18 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_rise_00016 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_rise | 5 | 46.08 | 208.32 | 207.45 | 0.87 | 10.42 | within | run DHLx1_ASAP7_75t_R_solver_rise_00017 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_rise | 40 | 5.76 | 51.96 | 51.69 | 0.27 | 2.60 | within | run DHLx1_ASAP7_75t_R_solver_rise_00020 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_rise | 320 | 0.72 | 59.28 | 59.09 | 0.19 | 2.96 | within | run DHLx1_ASAP7_75t_R_solver_rise_00018 |
| DHLx1_ASAP7_75t_R | Q D combinational cell_rise | 320 | 46.08 | 248.17 | 247.31 | 0.86 | 12.41 | within | run DHLx1_ASAP7_75t_R_solver_rise_00019 |
| DHLx1_ASAP7_75t_R | Q D combinational fall_transition | 5 | 0.72 | 11.81 | 11.81 | 0.00 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_fall_00011 |
| DHLx1_ASAP7_75t_R | Q D combinational fall_transition | 5 | 46.08 | 321.26 | 319.43 | 1.82 | 16.06 | within | run DHLx1_ASAP7_75t_R_solver_fall_00012 |
| DHLx1_ASAP7_75t_R | Q D combinational fall_transition | 40 | 5.76 | 45.37 | 45.33 | 0.05 | 2.27 | within | run DHLx1_ASAP7_75t_R_solver_fall_00015 |
| DHLx1_ASAP7_75t_R | Q D combinational fall_transition | 320 | 0.72 | 17.50 | 17.77 | 0.27 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_fall_00013 |
| DHLx1_ASAP7_75t_R | Q D combinational fall_transition | 320 | 46.08 | 321.86 | 320.06 | 1.80 | 16.09 | within | run DHLx1_ASAP7_75t_R_solver_fall_00014 |
| DHLx1_ASAP7_75t_R | Q D combinational rise_transition | 5 | 0.72 | 12.61 | 12.55 | 0.07 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_rise_00016 |
| DHLx1_ASAP7_75t_R | Q D combinational rise_transition | 5 | 46.08 | 412.88 | 409.17 | 3.71 | 20.64 | within | run DHLx1_ASAP7_75t_R_solver_rise_00017 |
| DHLx1_ASAP7_75t_R | Q D combinational rise_transition | 40 | 5.76 | 56.11 | 55.60 | 0.51 | 2.81 | within | run DHLx1_ASAP7_75t_R_solver_rise_00020 |
| DHLx1_ASAP7_75t_R | Q D combinational rise_transition | 320 | 0.72 | 18.41 | 18.82 | 0.41 | 2.00 | within | run DHLx1_ASAP7_75t_R_solver_rise_00018 |
| DHLx1_ASAP7_75t_R | Q D combinational rise_transition | 320 | 46.08 | 413.27 | 409.56 | 3.71 | 20.66 | within | run DHLx1_ASAP7_75t_R_solver_rise_00019 |
| DLLx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 5 | - | 23.44 | 23.52 | 0.08 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 40 | - | 35.46 | 35.56 | 0.10 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 320 | - | 95.01 | 95.22 | 0.21 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 5 | 5 | 0.62 | 0.42 | 0.19 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 5 | 320 | 41.42 | 41.24 | 0.18 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 40 | 40 | 2.22 | 2.40 | 0.18 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 320 | 5 | -36.78 | -36.38 | 0.40 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising fall_constraint | 320 | 320 | 10.20 | 10.47 | 0.27 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 5 | 5 | -6.88 | -6.72 | 0.16 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 5 | 320 | 7.37 | 7.29 | 0.09 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 40 | 40 | -9.76 | -9.41 | 0.35 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 320 | 5 | -37.24 | -36.82 | 0.42 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK hold_rising rise_constraint | 320 | 320 | -16.46 | -16.39 | 0.07 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 5 | 5 | 5.38 | 4.76 | 0.62 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 5 | 320 | -36.76 | -36.65 | 0.11 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 40 | 40 | 3.00 | 2.84 | 0.17 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 320 | 5 | 48.91 | 49.04 | 0.13 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising fall_constraint | 320 | 320 | 0.44 | 0.48 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 5 | 5 | 10.38 | 10.25 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 5 | 320 | 22.29 | 23.00 | 0.71 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 40 | 40 | 14.32 | 13.95 | 0.37 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 320 | 5 | 46.38 | 46.45 | 0.08 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | D CLK setup_rising rise_constraint | 320 | 320 | 25.89 | 25.68 | 0.21 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_fall | 5 | 0.72 | 43.76 | 43.44 | 0.32 | 2.19 | within | run DLLx1_ASAP7_75t_R_solver_fall_00001 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_fall | 5 | 46.08 | 201.99 | 201.42 | 0.57 | 10.10 | within | run DLLx1_ASAP7_75t_R_solver_fall_00002 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_fall | 40 | 5.76 | 74.53 | 74.16 | 0.38 | 3.73 | within | run DLLx1_ASAP7_75t_R_solver_fall_00005 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_fall | 320 | 0.72 | 91.50 | 91.12 | 0.37 | 4.57 | within | run DLLx1_ASAP7_75t_R_solver_fall_00003 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_fall | 320 | 46.08 | 249.77 | 249.16 | 0.61 | 12.49 | within | run DLLx1_ASAP7_75t_R_solver_fall_00004 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_rise | 5 | 0.72 | 29.41 | 29.13 | 0.28 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_rise_00006 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_rise | 5 | 46.08 | 215.72 | 214.76 | 0.97 | 10.79 | within | run DLLx1_ASAP7_75t_R_solver_rise_00007 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_rise | 40 | 5.76 | 62.61 | 62.20 | 0.41 | 3.13 | within | run DLLx1_ASAP7_75t_R_solver_rise_00010 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_rise | 320 | 0.72 | 79.50 | 79.21 | 0.29 | 3.97 | within | run DLLx1_ASAP7_75t_R_solver_rise_00008 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge cell_rise | 320 | 46.08 | 266.43 | 265.44 | 0.99 | 13.32 | within | run DLLx1_ASAP7_75t_R_solver_rise_00009 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge fall_transition | 5 | 0.72 | 11.85 | 11.89 | 0.04 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_fall_00001 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge fall_transition | 5 | 46.08 | 321.24 | 319.47 | 1.77 | 16.06 | within | run DLLx1_ASAP7_75t_R_solver_fall_00002 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge fall_transition | 40 | 5.76 | 45.38 | 45.34 | 0.05 | 2.27 | within | run DLLx1_ASAP7_75t_R_solver_fall_00005 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge fall_transition | 320 | 0.72 | 11.82 | 11.86 | 0.04 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_fall_00003 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge fall_transition | 320 | 46.08 | 321.24 | 319.48 | 1.76 | 16.06 | within | run DLLx1_ASAP7_75t_R_solver_fall_00004 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge rise_transition | 5 | 0.72 | 12.63 | 12.51 | 0.12 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_rise_00006 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge rise_transition | 5 | 46.08 | 412.91 | 409.21 | 3.69 | 20.65 | within | run DLLx1_ASAP7_75t_R_solver_rise_00007 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge rise_transition | 40 | 5.76 | 56.20 | 55.74 | 0.46 | 2.81 | within | run DLLx1_ASAP7_75t_R_solver_rise_00010 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge rise_transition | 320 | 0.72 | 14.17 | 14.14 | 0.03 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_rise_00008 |
| DLLx1_ASAP7_75t_R | Q CLK falling_edge rise_transition | 320 | 46.08 | 412.93 | 409.23 | 3.70 | 20.65 | within | run DLLx1_ASAP7_75t_R_solver_rise_00009 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_fall | 5 | 0.72 | 25.82 | 25.68 | 0.14 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_fall_00011 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_fall | 5 | 46.08 | 184.12 | 183.73 | 0.38 | 9.21 | within | run DLLx1_ASAP7_75t_R_solver_fall_00012 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_fall | 40 | 5.76 | 53.92 | 53.76 | 0.16 | 2.70 | within | run DLLx1_ASAP7_75t_R_solver_fall_00015 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_fall | 320 | 0.72 | 67.70 | 67.55 | 0.14 | 3.38 | within | run DLLx1_ASAP7_75t_R_solver_fall_00013 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_fall | 320 | 46.08 | 229.50 | 229.14 | 0.35 | 11.47 | within | run DLLx1_ASAP7_75t_R_solver_fall_00014 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_rise | 5 | 0.72 | 22.02 | 21.83 | 0.19 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_rise_00016 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_rise | 5 | 46.08 | 208.36 | 207.48 | 0.88 | 10.42 | within | run DLLx1_ASAP7_75t_R_solver_rise_00017 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_rise | 40 | 5.76 | 52.02 | 51.75 | 0.27 | 2.60 | within | run DLLx1_ASAP7_75t_R_solver_rise_00020 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_rise | 320 | 0.72 | 59.37 | 59.18 | 0.19 | 2.97 | within | run DLLx1_ASAP7_75t_R_solver_rise_00018 |
| DLLx1_ASAP7_75t_R | Q D combinational cell_rise | 320 | 46.08 | 248.24 | 247.37 | 0.87 | 12.41 | within | run DLLx1_ASAP7_75t_R_solver_rise_00019 |
| DLLx1_ASAP7_75t_R | Q D combinational fall_transition | 5 | 0.72 | 11.85 | 11.88 | 0.03 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_fall_00011 |
| DLLx1_ASAP7_75t_R | Q D combinational fall_transition | 5 | 46.08 | 321.24 | 319.47 | 1.78 | 16.06 | within | run DLLx1_ASAP7_75t_R_solver_fall_00012 |
| DLLx1_ASAP7_75t_R | Q D combinational fall_transition | 40 | 5.76 | 45.40 | 45.36 | 0.04 | 2.27 | within | run DLLx1_ASAP7_75t_R_solver_fall_00015 |
| DLLx1_ASAP7_75t_R | Q D combinational fall_transition | 320 | 0.72 | 17.54 | 17.82 | 0.28 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_fall_00013 |
| DLLx1_ASAP7_75t_R | Q D combinational fall_transition | 320 | 46.08 | 321.85 | 320.10 | 1.75 | 16.09 | within | run DLLx1_ASAP7_75t_R_solver_fall_00014 |
| DLLx1_ASAP7_75t_R | Q D combinational rise_transition | 5 | 0.72 | 12.66 | 12.64 | 0.02 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_rise_00016 |
| DLLx1_ASAP7_75t_R | Q D combinational rise_transition | 5 | 46.08 | 412.90 | 409.21 | 3.70 | 20.65 | within | run DLLx1_ASAP7_75t_R_solver_rise_00017 |
| DLLx1_ASAP7_75t_R | Q D combinational rise_transition | 40 | 5.76 | 56.14 | 55.72 | 0.42 | 2.81 | within | run DLLx1_ASAP7_75t_R_solver_rise_00020 |
| DLLx1_ASAP7_75t_R | Q D combinational rise_transition | 320 | 0.72 | 18.45 | 18.87 | 0.41 | 2.00 | within | run DLLx1_ASAP7_75t_R_solver_rise_00018 |
| DLLx1_ASAP7_75t_R | Q D combinational rise_transition | 320 | 46.08 | 413.30 | 409.60 | 3.70 | 20.67 | within | run DLLx1_ASAP7_75t_R_solver_rise_00019 |
| ICGx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 5 | - | 27.45 | 27.72 | 0.27 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 40 | - | 43.46 | 44.44 | 0.98 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 320 | - | 320.05 | 320.02 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 5 | - | 14.22 | 15.19 | 0.97 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 40 | - | 40.10 | 40.05 | 0.05 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 320 | - | 320.02 | 320.02 | 0.00 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising fall_constraint | 5 | 5 | -21.89 | -21.79 | 0.10 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising fall_constraint | 5 | 320 | -18.67 | -18.64 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising fall_constraint | 40 | 40 | -30.11 | -29.58 | 0.53 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising fall_constraint | 320 | 5 | -68.81 | -68.58 | 0.23 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising fall_constraint | 320 | 320 | -64.16 | -64.01 | 0.15 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising rise_constraint | 5 | 5 | -24.74 | -24.35 | 0.39 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising rise_constraint | 5 | 320 | -75.74 | -75.93 | 0.19 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising rise_constraint | 40 | 40 | -43.44 | -43.36 | 0.08 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising rise_constraint | 320 | 5 | -61.74 | -61.76 | 0.02 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK hold_rising rise_constraint | 320 | 320 | -111.19 | -111.04 | 0.16 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising fall_constraint | 5 | 5 | 32.95 | 32.61 | 0.34 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising fall_constraint | 5 | 320 | 28.04 | 28.05 | 0.01 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising fall_constraint | 40 | 40 | 38.67 | 38.38 | 0.29 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising fall_constraint | 320 | 5 | 81.35 | 81.01 | 0.34 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising fall_constraint | 320 | 320 | 73.63 | 73.54 | 0.09 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising rise_constraint | 5 | 5 | 37.45 | 37.00 | 0.45 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising rise_constraint | 5 | 320 | 96.73 | 96.91 | 0.18 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising rise_constraint | 40 | 40 | 53.24 | 53.59 | 0.35 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising rise_constraint | 320 | 5 | 74.94 | 74.76 | 0.17 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | ENA CLK setup_rising rise_constraint | 320 | 320 | 132.58 | 132.61 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_fall | 5 | 0.72 | 12.83 | 12.64 | 0.19 | 2.00 | within | run ICGx1_ASAP7_75t_R_solver_fall_00001 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_fall | 5 | 46.08 | 168.08 | 167.59 | 0.49 | 8.40 | within | run ICGx1_ASAP7_75t_R_solver_fall_00002 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_fall | 40 | 5.76 | 39.87 | 39.56 | 0.30 | 2.00 | within | run ICGx1_ASAP7_75t_R_solver_fall_00005 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_fall | 320 | 0.72 | 49.41 | 49.07 | 0.34 | 2.47 | within | run ICGx1_ASAP7_75t_R_solver_fall_00003 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_fall | 320 | 46.08 | 206.65 | 206.01 | 0.64 | 10.33 | within | run ICGx1_ASAP7_75t_R_solver_fall_00004 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_rise | 5 | 0.72 | 13.24 | 13.08 | 0.16 | 2.00 | within | run ICGx1_ASAP7_75t_R_solver_rise_00006 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_rise | 5 | 46.08 | 197.38 | 196.78 | 0.60 | 9.87 | within | run ICGx1_ASAP7_75t_R_solver_rise_00007 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_rise | 40 | 5.76 | 41.95 | 41.65 | 0.31 | 2.10 | within | run ICGx1_ASAP7_75t_R_solver_rise_00010 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_rise | 320 | 0.72 | 39.05 | 38.67 | 0.37 | 2.00 | within | run ICGx1_ASAP7_75t_R_solver_rise_00008 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational cell_rise | 320 | 46.08 | 225.08 | 224.33 | 0.75 | 11.25 | within | run ICGx1_ASAP7_75t_R_solver_rise_00009 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational fall_transition | 5 | 0.72 | 8.10 | 8.01 | 0.09 | 2.00 | within | run ICGx1_ASAP7_75t_R_solver_fall_00001 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational fall_transition | 5 | 46.08 | 321.16 | 318.31 | 2.85 | 16.06 | within | run ICGx1_ASAP7_75t_R_solver_fall_00002 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational fall_transition | 40 | 5.76 | 42.82 | 42.63 | 0.19 | 2.14 | within | run ICGx1_ASAP7_75t_R_solver_fall_00005 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational fall_transition | 320 | 0.72 | 15.14 | 15.49 | 0.35 | 2.00 | within | run ICGx1_ASAP7_75t_R_solver_fall_00003 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational fall_transition | 320 | 46.08 | 321.43 | 318.59 | 2.83 | 16.07 | within | run ICGx1_ASAP7_75t_R_solver_fall_00004 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational rise_transition | 5 | 0.72 | 10.05 | 10.06 | 0.02 | 2.00 | within | run ICGx1_ASAP7_75t_R_solver_rise_00006 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational rise_transition | 5 | 46.08 | 411.12 | 408.71 | 2.41 | 20.56 | within | run ICGx1_ASAP7_75t_R_solver_rise_00007 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational rise_transition | 40 | 5.76 | 54.56 | 54.28 | 0.29 | 2.73 | within | run ICGx1_ASAP7_75t_R_solver_rise_00010 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational rise_transition | 320 | 0.72 | 15.34 | 15.85 | 0.51 | 2.00 | within | run ICGx1_ASAP7_75t_R_solver_rise_00008 |
| ICGx1_ASAP7_75t_R | GCLK CLK combinational rise_transition | 320 | 46.08 | 411.91 | 409.52 | 2.39 | 20.60 | within | run ICGx1_ASAP7_75t_R_solver_rise_00009 |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising fall_constraint | 5 | 5 | -22.47 | -22.25 | 0.23 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising fall_constraint | 5 | 320 | -19.26 | -19.11 | 0.14 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising fall_constraint | 40 | 40 | -28.94 | -28.49 | 0.45 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising fall_constraint | 320 | 5 | -62.29 | -62.07 | 0.21 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising fall_constraint | 320 | 320 | -57.81 | -57.61 | 0.20 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising rise_constraint | 5 | 5 | -25.21 | -24.79 | 0.42 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising rise_constraint | 5 | 320 | -76.28 | -76.32 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising rise_constraint | 40 | 40 | -44.36 | -44.35 | 0.01 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising rise_constraint | 320 | 5 | -65.61 | -65.50 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK hold_rising rise_constraint | 320 | 320 | -115.13 | -114.88 | 0.25 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising fall_constraint | 5 | 5 | 33.42 | 33.05 | 0.37 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising fall_constraint | 5 | 320 | 28.51 | 28.55 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising fall_constraint | 40 | 40 | 37.57 | 37.28 | 0.29 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising fall_constraint | 320 | 5 | 74.62 | 74.19 | 0.42 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising fall_constraint | 320 | 320 | 67.20 | 67.11 | 0.09 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising rise_constraint | 5 | 5 | 37.99 | 37.46 | 0.53 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising rise_constraint | 5 | 320 | 96.96 | 97.34 | 0.38 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising rise_constraint | 40 | 40 | 54.08 | 54.52 | 0.44 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising rise_constraint | 320 | 5 | 78.67 | 78.45 | 0.22 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| ICGx1_ASAP7_75t_R | SE CLK setup_rising rise_constraint | 320 | 320 | 136.40 | 136.43 | 0.02 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 5 | - | 33.81 | 33.92 | 0.11 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 40 | - | 41.12 | 40.99 | 0.13 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | CLK CLK min_pulse_width fall_constraint | 320 | - | 89.74 | 89.62 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 5 | - | 37.53 | 36.98 | 0.55 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 40 | - | 42.67 | 42.46 | 0.21 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | CLK CLK min_pulse_width rise_constraint | 320 | - | 104.96 | 104.82 | 0.14 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI fall_constraint | 5 | 5 | 3.47 | 3.38 | 0.09 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI fall_constraint | 5 | 320 | 48.26 | 48.12 | 0.13 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI fall_constraint | 40 | 40 | 5.74 | 6.04 | 0.30 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI fall_constraint | 320 | 5 | -19.17 | -18.36 | 0.81 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI fall_constraint | 320 | 320 | 23.65 | 23.70 | 0.05 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI rise_constraint | 5 | 5 | -12.44 | -12.41 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI rise_constraint | 5 | 320 | 5.22 | 5.09 | 0.13 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI rise_constraint | 40 | 40 | -14.52 | -14.51 | 0.01 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI rise_constraint | 320 | 5 | -51.85 | -51.64 | 0.20 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & !SI rise_constraint | 320 | 320 | -26.85 | -26.88 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI fall_constraint | 5 | 5 | 2.61 | 2.86 | 0.24 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI fall_constraint | 5 | 320 | 46.87 | 46.94 | 0.07 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI fall_constraint | 40 | 40 | 5.27 | 5.71 | 0.45 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI fall_constraint | 320 | 5 | -19.36 | -18.49 | 0.87 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI fall_constraint | 320 | 320 | 23.64 | 23.74 | 0.10 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI rise_constraint | 5 | 5 | -12.44 | -12.29 | 0.15 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI rise_constraint | 5 | 320 | 5.44 | 5.31 | 0.13 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI rise_constraint | 40 | 40 | -14.78 | -14.58 | 0.20 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI rise_constraint | 320 | 5 | -51.73 | -51.52 | 0.21 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK hold_rising when !SE & SI rise_constraint | 320 | 320 | -27.51 | -27.59 | 0.08 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI fall_constraint | 5 | 5 | 10.04 | 10.24 | 0.20 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI fall_constraint | 5 | 320 | -40.04 | -39.92 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI fall_constraint | 40 | 40 | 7.48 | 7.60 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI fall_constraint | 320 | 5 | 51.88 | 52.09 | 0.21 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI fall_constraint | 320 | 320 | -2.10 | -2.04 | 0.05 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI rise_constraint | 5 | 5 | 22.37 | 22.89 | 0.52 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI rise_constraint | 5 | 320 | -2.35 | -2.18 | 0.17 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI rise_constraint | 40 | 40 | 21.02 | 21.31 | 0.29 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI rise_constraint | 320 | 5 | 66.31 | 66.93 | 0.62 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & !SI rise_constraint | 320 | 320 | 32.49 | 32.64 | 0.15 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI fall_constraint | 5 | 5 | 15.60 | 15.48 | 0.11 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI fall_constraint | 5 | 320 | -37.25 | -37.39 | 0.14 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI fall_constraint | 40 | 40 | 11.39 | 11.32 | 0.07 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI fall_constraint | 320 | 5 | 55.76 | 55.83 | 0.07 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI fall_constraint | 320 | 320 | -0.95 | -0.91 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI rise_constraint | 5 | 5 | 22.36 | 23.12 | 0.76 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI rise_constraint | 5 | 320 | -2.11 | -1.98 | 0.13 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI rise_constraint | 40 | 40 | 21.61 | 21.76 | 0.14 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI rise_constraint | 320 | 5 | 66.87 | 67.41 | 0.54 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | D CLK setup_rising when !SE & SI rise_constraint | 320 | 320 | 33.23 | 33.32 | 0.09 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 5 | 0.72 | 50.07 | 49.68 | 0.40 | 2.50 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00001 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 5 | 46.08 | 218.04 | 217.22 | 0.82 | 10.90 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00002 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 40 | 5.76 | 87.70 | 87.17 | 0.53 | 4.39 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00005 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 320 | 0.72 | 100.66 | 100.30 | 0.36 | 5.03 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00003 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_fall | 320 | 46.08 | 268.71 | 267.94 | 0.77 | 13.44 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00004 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 5 | 0.72 | 50.51 | 50.10 | 0.41 | 2.53 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00006 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 5 | 46.08 | 242.23 | 241.47 | 0.76 | 12.11 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00007 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 40 | 5.76 | 87.77 | 87.30 | 0.47 | 4.39 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00010 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 320 | 0.72 | 99.82 | 99.58 | 0.24 | 4.99 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00008 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge cell_rise | 320 | 46.08 | 291.56 | 290.96 | 0.59 | 14.58 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00009 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 5 | 0.72 | 19.93 | 19.98 | 0.06 | 2.00 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00001 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 5 | 46.08 | 326.55 | 323.00 | 3.54 | 16.33 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00002 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 40 | 5.76 | 55.42 | 55.11 | 0.31 | 2.77 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00005 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 320 | 0.72 | 20.08 | 20.05 | 0.02 | 2.00 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00003 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge fall_transition | 320 | 46.08 | 326.56 | 323.02 | 3.54 | 16.33 | within | run SDFHx1_ASAP7_75t_R_solver_fall_00004 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 5 | 0.72 | 18.75 | 18.75 | 0.00 | 2.00 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00006 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 5 | 46.08 | 413.14 | 411.51 | 1.63 | 20.66 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00007 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 40 | 5.76 | 62.38 | 62.24 | 0.15 | 3.12 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00010 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 320 | 0.72 | 18.78 | 18.88 | 0.10 | 2.00 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00008 |
| SDFHx1_ASAP7_75t_R | QN CLK rising_edge rise_transition | 320 | 46.08 | 413.14 | 411.49 | 1.65 | 20.66 | within | run SDFHx1_ASAP7_75t_R_solver_rise_00009 |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI fall_constraint | 5 | 5 | 7.68 | 7.50 | 0.18 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI fall_constraint | 5 | 320 | 52.19 | 52.04 | 0.15 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI fall_constraint | 40 | 40 | 9.04 | 9.26 | 0.22 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI fall_constraint | 320 | 5 | -17.73 | -16.88 | 0.85 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI fall_constraint | 320 | 320 | 28.29 | 28.37 | 0.07 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI rise_constraint | 5 | 5 | -9.43 | -9.33 | 0.10 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI rise_constraint | 5 | 320 | 9.47 | 9.27 | 0.20 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI rise_constraint | 40 | 40 | -9.64 | -9.29 | 0.35 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI rise_constraint | 320 | 5 | -35.79 | -35.50 | 0.29 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when !D & SI rise_constraint | 320 | 320 | -12.02 | -12.05 | 0.02 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI fall_constraint | 5 | 5 | -27.88 | -27.55 | 0.34 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI fall_constraint | 5 | 320 | -10.35 | -10.13 | 0.22 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI fall_constraint | 40 | 40 | -33.24 | -32.69 | 0.54 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI fall_constraint | 320 | 5 | -82.81 | -82.43 | 0.38 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI fall_constraint | 320 | 320 | -64.35 | -64.07 | 0.28 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI rise_constraint | 5 | 5 | -8.91 | -8.31 | 0.60 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI rise_constraint | 5 | 320 | 36.02 | 36.45 | 0.43 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI rise_constraint | 40 | 40 | -8.68 | -8.45 | 0.24 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI rise_constraint | 320 | 5 | -59.27 | -58.63 | 0.64 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK hold_rising when D & !SI rise_constraint | 320 | 320 | -14.81 | -14.32 | 0.49 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI fall_constraint | 5 | 5 | 11.12 | 11.26 | 0.14 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI fall_constraint | 5 | 320 | -42.41 | -42.39 | 0.02 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI fall_constraint | 40 | 40 | 8.21 | 8.09 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI fall_constraint | 320 | 5 | 56.14 | 56.16 | 0.01 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI fall_constraint | 320 | 320 | -1.87 | -1.94 | 0.07 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI rise_constraint | 5 | 5 | 18.28 | 18.63 | 0.35 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI rise_constraint | 5 | 320 | -6.18 | -5.91 | 0.26 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI rise_constraint | 40 | 40 | 15.73 | 15.77 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI rise_constraint | 320 | 5 | 49.86 | 50.15 | 0.29 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when !D & SI rise_constraint | 320 | 320 | 17.24 | 17.28 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI fall_constraint | 5 | 5 | 37.98 | 38.32 | 0.34 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI fall_constraint | 5 | 320 | 13.44 | 13.19 | 0.26 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI fall_constraint | 40 | 40 | 39.87 | 39.58 | 0.29 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI fall_constraint | 320 | 5 | 93.08 | 93.36 | 0.28 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI fall_constraint | 320 | 320 | 67.63 | 67.38 | 0.25 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI rise_constraint | 5 | 5 | 27.79 | 27.65 | 0.14 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI rise_constraint | 5 | 320 | -25.68 | -25.99 | 0.31 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI rise_constraint | 40 | 40 | 26.40 | 26.34 | 0.06 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI rise_constraint | 320 | 5 | 79.57 | 79.30 | 0.27 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SE CLK setup_rising when D & !SI rise_constraint | 320 | 320 | 25.43 | 25.00 | 0.43 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE fall_constraint | 5 | 5 | 6.31 | 5.88 | 0.43 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE fall_constraint | 5 | 320 | 51.06 | 50.77 | 0.30 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE fall_constraint | 40 | 40 | 8.47 | 8.70 | 0.23 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE fall_constraint | 320 | 5 | -17.43 | -16.62 | 0.82 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE fall_constraint | 320 | 320 | 28.68 | 28.82 | 0.14 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE rise_constraint | 5 | 5 | -8.92 | -8.90 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE rise_constraint | 5 | 320 | 10.74 | 10.64 | 0.10 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE rise_constraint | 40 | 40 | -10.26 | -10.00 | 0.26 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE rise_constraint | 320 | 5 | -41.48 | -41.24 | 0.24 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when !D & SE rise_constraint | 320 | 320 | -15.65 | -15.69 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE fall_constraint | 5 | 5 | 4.09 | 4.11 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE fall_constraint | 5 | 320 | 48.53 | 48.49 | 0.04 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE fall_constraint | 40 | 40 | 6.55 | 6.74 | 0.19 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE fall_constraint | 320 | 5 | -21.10 | -20.26 | 0.84 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE fall_constraint | 320 | 320 | 23.43 | 23.65 | 0.21 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE rise_constraint | 5 | 5 | -10.12 | -9.97 | 0.15 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE rise_constraint | 5 | 320 | 9.31 | 9.21 | 0.10 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE rise_constraint | 40 | 40 | -11.81 | -11.54 | 0.27 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE rise_constraint | 320 | 5 | -43.74 | -43.47 | 0.28 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK hold_rising when D & SE rise_constraint | 320 | 320 | -19.13 | -19.16 | 0.03 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE fall_constraint | 5 | 5 | 7.89 | 8.06 | 0.17 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE fall_constraint | 5 | 320 | -42.57 | -42.35 | 0.22 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE fall_constraint | 40 | 40 | 5.32 | 5.44 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE fall_constraint | 320 | 5 | 50.23 | 50.31 | 0.08 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE fall_constraint | 320 | 320 | -4.79 | -4.78 | 0.01 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE rise_constraint | 5 | 5 | 17.36 | 17.89 | 0.53 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE rise_constraint | 5 | 320 | -7.75 | -7.68 | 0.08 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE rise_constraint | 40 | 40 | 16.26 | 16.45 | 0.19 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE rise_constraint | 320 | 5 | 56.33 | 56.86 | 0.52 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when !D & SE rise_constraint | 320 | 320 | 21.60 | 21.65 | 0.05 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE fall_constraint | 5 | 5 | 14.51 | 14.59 | 0.08 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE fall_constraint | 5 | 320 | -38.74 | -38.69 | 0.05 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE fall_constraint | 40 | 40 | 10.95 | 11.01 | 0.05 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE fall_constraint | 320 | 5 | 60.78 | 60.64 | 0.14 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE fall_constraint | 320 | 320 | 3.49 | 3.18 | 0.31 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE rise_constraint | 5 | 5 | 18.91 | 19.42 | 0.51 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE rise_constraint | 5 | 320 | -6.26 | -6.11 | 0.16 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE rise_constraint | 40 | 40 | 17.91 | 18.02 | 0.11 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE rise_constraint | 320 | 5 | 59.17 | 59.64 | 0.47 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
| SDFHx1_ASAP7_75t_R | SI CLK setup_rising when D & SE rise_constraint | 320 | 320 | 24.86 | 24.99 | 0.12 | 3.00 | within | table entry, helda characterise config/asap7_seq_r.toml |
