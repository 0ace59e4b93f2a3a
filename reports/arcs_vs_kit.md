# Arcs found from the netlist against the kit Liberty

Made by `helda compare config/asap7_seq_r.toml`. Discovery read only `asap7sc7p5t_28_R.sp`, and the kit's `asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib` was read afterwards for this comparison. Arcs are matched on pin, related_pin, timing_type, timing_sense and `when` (compared as truth tables), and each difference is listed with its reason.

Every edge that the kit times (pin, related_pin, timing_type and the edge of the output or constrained pin) must be timed by the written library `helda_asap7_seq_rvt_tt.lib`, whatever the `when` of either group. A `combinational` group and a `combinational_rise` and `combinational_fall` pair of the same pins time the same edges.

| cell | edges timed by the kit | timed by the written library | missing |
|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 8 | 8 | none |
| DHLx1_ASAP7_75t_R | 9 | 9 | none |
| DLLx1_ASAP7_75t_R | 9 | 9 | none |
| ICGx1_ASAP7_75t_R | 12 | 12 | none |
| SDFHx1_ASAP7_75t_R | 16 | 16 | none |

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

## DLLx1_ASAP7_75t_R

| pin | related_pin | timing_type | timing_sense | when (HELDA) | when (kit) | result |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | - | - | see result | kit splits by when (!D, D); the kit splits the pulse width by the level of D; HELDA times each pulse level in every state that the pulse can change and writes the worst as one group without when, because pulse widths are not yet grouped by side inputs |
| D | CLK | hold_rising | - | - | - | same |
| D | CLK | setup_rising | - | - | - | same |
| Q | CLK | falling_edge | non_unate | - | - | same |
| Q | D | combinational | positive_unate | - | - | same |

## ICGx1_ASAP7_75t_R

| pin | related_pin | timing_type | timing_sense | when (HELDA) | when (kit) | result |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | - | - | see result | kit splits by when ((!ENA * !SE), (ENA) + (!ENA * SE)); the kit splits the pulse width by the enables; HELDA times each pulse level in every state where the pulse changes the enable latch or is passed on to GCLK and writes the worst as one group without when, because pulse widths are not yet grouped by side inputs |
| ENA | CLK | hold_rising | - | (absent) | !SE | HELDA times ENA and SE each with the other enable low, the only state in which it reaches the latch, and writes no when, as on a latch's data arc |
| ENA | CLK | hold_rising | - | - | - | same |
| ENA | CLK | setup_rising | - | (absent) | !SE | HELDA times ENA and SE each with the other enable low, the only state in which it reaches the latch, and writes no when, as on a latch's data arc |
| ENA | CLK | setup_rising | - | - | - | same |
| GCLK | CLK | combinational | positive_unate | - | - | same |
| GCLK | CLK | combinational_fall | positive_unate | (absent) | (!ENA * !SE) | the kit splits the fall of GCLK by !ENA * !SE, a second switching-path group, which the flow runs in ngspice at the four corner entries of the table beside the enabled fall. The two are merged when they agree within 2% and the slower is characterised, so the fall is written without when |
| GCLK | CLK | combinational_fall | positive_unate | (absent) | (ENA) + (!ENA * SE) | the kit splits the fall of GCLK by !ENA * !SE, a second switching-path group, which the flow runs in ngspice at the four corner entries of the table beside the enabled fall. The two are merged when they agree within 2% and the slower is characterised, so the fall is written without when |
| SE | CLK | hold_rising | - | (absent) | !ENA | HELDA times ENA and SE each with the other enable low, the only state in which it reaches the latch, and writes no when, as on a latch's data arc |
| SE | CLK | hold_rising | - | - | - | same |
| SE | CLK | setup_rising | - | (absent) | !ENA | HELDA times ENA and SE each with the other enable low, the only state in which it reaches the latch, and writes no when, as on a latch's data arc |
| SE | CLK | setup_rising | - | - | - | same |

## SDFHx1_ASAP7_75t_R

| pin | related_pin | timing_type | timing_sense | when (HELDA) | when (kit) | result |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | - | - | see result | kit splits by when ((D * SE * !SI) + (!D * SE * !SI) + (!D * !SE), (D * SE * SI) + (D * !SE) + (!D * SE * SI)); the kit splits the pulse width by the next state; HELDA times each pulse level in every state that the pulse can change and writes the worst as one group without when, because pulse widths are not yet grouped by side inputs |
| D | CLK | hold_rising | - | !SE & !SI | (!SE * !SI) | same |
| D | CLK | hold_rising | - | !SE & SI | (!SE * SI) | same |
| D | CLK | hold_rising | - | - | - | same |
| D | CLK | setup_rising | - | !SE & !SI | (!SE * !SI) | same |
| D | CLK | setup_rising | - | !SE & SI | (!SE * SI) | same |
| D | CLK | setup_rising | - | - | - | same |
| QN | CLK | rising_edge | non_unate | - | - | same |
| SE | CLK | hold_rising | - | !D & SI | (!D * SI) | same |
| SE | CLK | hold_rising | - | - | - | same |
| SE | CLK | hold_rising | - | D & !SI | (D * !SI) | same |
| SE | CLK | setup_rising | - | !D & SI | (!D * SI) | same |
| SE | CLK | setup_rising | - | - | - | same |
| SE | CLK | setup_rising | - | D & !SI | (D * !SI) | same |
| SI | CLK | hold_rising | - | !D & SE | (!D * SE) | same |
| SI | CLK | hold_rising | - | - | - | same |
| SI | CLK | hold_rising | - | D & SE | (D * SE) | same |
| SI | CLK | setup_rising | - | !D & SE | (!D * SE) | same |
| SI | CLK | setup_rising | - | - | - | same |
| SI | CLK | setup_rising | - | D & SE | (D * SE) | same |
