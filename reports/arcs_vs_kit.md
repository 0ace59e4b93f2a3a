# Arcs found from the netlist against the kit Liberty

Made by `helda compare config/ci_sample.toml`. Discovery read only `asap7sc7p5t_28_R.sp`; the kit's `asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib` was read afterwards for this comparison. Arcs are matched on pin, related_pin, timing_type, timing_sense and `when` (compared as truth tables).

## DFFHQNx1_ASAP7_75t_R

| pin | related_pin | timing_type | timing_sense | when (HELDA) | when (kit) | result |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | - | - | see result | kit splits by when (!D, D); the kit splits the pulse width by the level of D; HELDA times each pulse level in every state that the pulse can change and writes the worst as one group without when, because pulse widths are not yet grouped by side inputs |
| D | CLK | hold_rising | - | - | - | same |
| D | CLK | setup_rising | - | - | - | same |
| QN | CLK | rising_edge | non_unate | - | - | same |

## DHLx1_ASAP7_75t_R

| pin | related_pin | timing_type | timing_sense | when (HELDA) | when (kit) | result |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | - | - | see result | kit splits by when (!D, D); the kit splits the pulse width by the level of D; HELDA times each pulse level in every state that the pulse can change and writes the worst as one group without when, because pulse widths are not yet grouped by side inputs |
| D | CLK | hold_falling | - | - | - | same |
| D | CLK | setup_falling | - | - | - | same |
| Q | CLK | rising_edge | non_unate | - | - | same |
| Q | D | combinational | positive_unate | - | - | same |
