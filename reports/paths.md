# Timed paths against ngspice

Made by `helda paths build/lib/tt/helda_asap7_seq_rvt_tt.lib --build build`.

The path is DFFHQNx1 (launch, clock slew 20 ps) to QN, a transparent DHLx1 and the D pin of a capture DFFHQNx1. The arrival is timed from the launch clock at 50% to the capture D at 50%. The loaded path has an extra 5.76 fF on launch_qn. Every path must be within 10%.

| path | edge | STA (ps) | ngspice (ps) | error (%) | within 10% |
|---|---|---|---|---|---|
| real | rise | 76.46 | 74.43 | +2.73 | yes |
| real | fall | 79.39 | 77.16 | +2.89 | yes |
| loaded | rise | 115.64 | 113.85 | +1.57 | yes |
| loaded | fall | 118.06 | 115.99 | +1.79 | yes |

The SDF of the real path is written next to this report as paths.sdf. A fresh OpenSTA reads it back without a warning and annotates 11 of 11 delay arcs and 9 of 9 timing checks.
