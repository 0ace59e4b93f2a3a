# Timed paths against ngspice

Made by `helda paths build/library/lib/tt/helda_asap7_seq_rvt_tt.lib --build build/library`.

Every path is timed in OpenSTA on the written library and simulated in ngspice on the transistors of the kit netlist, with a clock slew of 20 ps. The loaded case of a path has an extra 5.76 fF on one net. Every arrival must be within 10% of ngspice.

## Latch path

The path is DFFHQNx1 (launch) to QN, a transparent DHLx1 and the D pin of a capture DFFHQNx1. The arrival is timed from the launch clock at 50% to the capture D at 50%. The extra load of the loaded case is on launch_qn.

| path | edge | STA (ps) | ngspice (ps) | error (%) | within 10% |
|---|---|---|---|---|---|
| real | rise | 75.91 | 73.80 | +2.86 | yes |
| real | fall | 79.18 | 76.90 | +2.97 | yes |
| loaded | rise | 115.59 | 113.53 | +1.81 | yes |
| loaded | fall | 118.01 | 115.80 | +1.91 | yes |

The SDF of the real path is written next to this report as paths.sdf. A fresh OpenSTA reads it back without a warning and annotates 11 of 11 delay arcs and 9 of 9 timing checks.

## Gated clock path

The clock drives CLK of an ICGx1 with ENA high and SE tied low. Its GCLK clocks a launch DFFHQNx1, whose QN drives the D pin of a capture DFFHQNx1 on the ungated clock. The clock is propagated in OpenSTA, so the arrival, timed from the clock at 50% to the capture D at 50%, includes the CLK to GCLK delay of the gate. The extra load of the loaded case is on gclk.

| path | edge | STA (ps) | ngspice (ps) | error (%) | within 10% |
|---|---|---|---|---|---|
| real | rise | 64.70 | 63.25 | +2.30 | yes |
| real | fall | 63.87 | 62.35 | +2.45 | yes |
| loaded | rise | 101.95 | 100.56 | +1.38 | yes |
| loaded | fall | 101.33 | 99.93 | +1.41 | yes |

OpenSTA infers a clock-gating check on ENA of the ICGx1 from its `clock_gating_integrated_cell` attribute and the setup and hold tables of ENA, and times it against the rising CLK. ENA is driven from a port with a slew of 20 ps. The requirements are the library times that OpenSTA applies (a negative hold lets ENA change before CLK rises).

| check | ENA edge | requirement (ps) |
|---|---|---|
| setup | rise | 43.50 |
| setup | fall | 34.47 |
| hold | rise | -33.14 |
| hold | fall | -25.66 |

## Scan shift path

Two SDFHx1 shift on the same clock with SE tied high and D tied low. QN of the launch flop drives the SI pin of the capture flop. The arrival is timed from the launch clock at 50% to the capture SI at 50%. The extra load of the loaded case is on launch_qn.

| path | edge | STA (ps) | ngspice (ps) | error (%) | within 10% |
|---|---|---|---|---|---|
| real | rise | 53.90 | 52.73 | +2.22 | yes |
| real | fall | 53.39 | 52.19 | +2.29 | yes |
| loaded | rise | 84.45 | 84.16 | +0.34 | yes |
| loaded | fall | 84.04 | 83.90 | +0.16 | yes |
