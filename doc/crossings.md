<!-- ------------------------------------------------------------------------
     crossings.md   run C2, written by the former crossings script
     ------------------------------------------------------------------------ -->

# demkap corner crossings

## 1 Design and run

demkap is the loop filter of a receiver's DC-offset-cancellation loop, a gm-C follower-integrator whose 500 pF floating capacitor is a multiplied 10 pF cap_cmim. The specification allows any supply from 3.0 V to 3.6 V, any temperature from 0 °C to 70 °C, process tt, ss or ff and either resistor and capacitor corner. Beside its locked corners it names crossings of these, such as slow and cold or fast and hot at low supply, and passives against transistors.

This document gives run C2, committed in cec16e3. It was written by the `make crossings` of that time, through signoff/crossings/run_crossings.py, a script since removed that read the figures and row verdicts which signoff printed. Each block's shortest bench ran once at every corner below with `signoff sim signoff/crossings/crossings.toml BENCH --corner ALL --samples 0`, where ALL lists the 10 corners, one bench at a time, with the corners of a bench in parallel and no mismatch samples. That configuration is now records/crossings/crossings.toml. Every figure comes from the sign-off netlists, the core extracted from its layout and the other blocks schematic with estimated wire loads. The present `make crossings` records signoff's own table and values instead, and replaces this document when it next runs.

## 2 Corners

The crossings below run beside the three locked corners, which are listed last for reference. vddc follows the supply.

| corner | kind | process | vdd | vddc | temperature | res, cap, hbt |
|---|---|---|---|---|---|---|
| ss_cold_high_vdd | crossing | ss | 3.6 V | 1.32 V | 0 °C | wcs |
| ff_hot_low_vdd | crossing | ff | 3.0 V | 1.08 V | 70 °C | bcs |
| ss_cold_low_vdd_fast_passives | crossing | ss | 3.0 V | 1.08 V | 0 °C | bcs |
| ff_hot_high_vdd_slow_passives | crossing | ff | 3.6 V | 1.32 V | 70 °C | wcs |
| ss_cold_high_vdd_fast_passives | crossing | ss | 3.6 V | 1.32 V | 0 °C | bcs |
| ff_hot_low_vdd_slow_passives | crossing | ff | 3.0 V | 1.08 V | 70 °C | wcs |
| ss_hot_low_vdd | crossing | ss | 3.0 V | 1.08 V | 70 °C | wcs |
| tt | locked | tt | 3.3 V | 1.2 V | 27 °C | typical |
| slow | locked | ss | 3.0 V | 1.08 V | 0 °C | wcs |
| fast | locked | ff | 3.6 V | 1.32 V | 70 °C | bcs |

## 3 Benches

Each bench stands in for the blocks named beside it. The last column counts the corners where it printed its full set of figures.

| bench | blocks | corners with figures | time |
|---|---|---|---|
| fc | transconductor, core (OTA4), bias | 10 of 10 | 26 s |
| loop | cmfb, core (damper) | 10 of 10 | 59 s |
| linearity | ota_wide | 10 of 10 | 66 s |
| admittance | core (OTA3, C_L) | 10 of 10 | 33 s |
| cccii | core (conveyor) | 10 of 10 | 7 s |
| startup | level_shifter, analog_ready | 10 of 10 | 66 s |
| local_loops | ota_wide, core (multiplier local loops) | 10 of 10 | 88 s |

## 4 Figures by corner

Each table gives the figures that the benches printed at one corner, as signoff printed them, and the rows that judge them. A bench with no figure at a corner shows why.

### 4.1 ss_cold_high_vdd

ss, 3.6 V, vddc 1.32 V, 0 °C, passives wcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2085.7 |  |
| fc | fc_k50_hz | 892.86 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 459.62 | corner_k100_mismatch |
| fc | fc_ratio | 4.5378 | tuning_ratio |
| loop | loop_pm_deg | 91.615 | loop_margin |
| loop | loop_pm_k20_deg | 94.781 |  |
| loop | loop_pm_k50_deg | 92.373 |  |
| loop | loop_pm_k100_deg | 91.615 |  |
| loop | cmfb_pm_deg | 69.535 | cmfb_margin |
| loop | node_real_min_us | 3.6107 | node_passivity |
| loop | node_real_min_k20_us | 3.3272 |  |
| loop | node_real_min_k50_us | 3.4196 |  |
| loop | node_real_min_k100_us | 3.6107 |  |
| loop | node_q_max | 1.1367 | node_q |
| loop | node_q_k20 | 1.1016 |  |
| loop | node_peak_k20_khz | 314.59 |  |
| loop | node_q_k50 | 0.62972 |  |
| loop | node_peak_k50_khz | 562.99 |  |
| loop | node_q_k100 | 1.1367 |  |
| loop | node_peak_k100_khz | 1245.2 |  |
| linearity | ceq_5mv_pf | 563.17 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 563.23 |  |
| linearity | vd_15mv_amp_mv | 14.999 |  |
| linearity | ceq_change_pct | 0.012119 | ceq_linearity |
| admittance | phase_min_deg | 83.156 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 563.13 | ceq_k50 |
| admittance | ceq_k100_pf | 1109.1 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 0.2461 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 1.2213 | ceq_dc60 |
| cccii | ax | 0.82413 | conveyor_gain |
| cccii | rx_kohm | 296.52 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 6.8499e-05 |  |
| startup | ready_us | 68.499 |  |
| startup | startup_ms | 0.66571 | startup |
| local_loops | ota2_pm_deg | 99.992 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 99.998 |  |
| local_loops | ota2_pm_k100_deg | 99.992 |  |
| local_loops | ota3_pm_deg | 83.731 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 83.731 |  |
| local_loops | ota3_pm_k100_deg | 88.357 |  |
| local_loops | vref_t_max | 0.16755 | vref_node |
| local_loops | conveyor_pm_deg | 91.71 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 2.9766 |  |
| local_loops | conveyor_y_real_min_us | -0.3469 |  |

### 4.2 ff_hot_low_vdd

ff, 3.0 V, vddc 1.08 V, 70 °C, passives bcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2600.9 |  |
| fc | fc_k50_hz | 1110.7 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 569.75 | corner_k100_mismatch |
| fc | fc_ratio | 4.5651 | tuning_ratio |
| loop | loop_pm_deg | 91.614 | loop_margin |
| loop | loop_pm_k20_deg | 94.747 |  |
| loop | loop_pm_k50_deg | 92.357 |  |
| loop | loop_pm_k100_deg | 91.614 |  |
| loop | cmfb_pm_deg | 68.305 | cmfb_margin |
| loop | node_real_min_us | 3.5335 | node_passivity |
| loop | node_real_min_k20_us | 3.3566 |  |
| loop | node_real_min_k50_us | 3.4152 |  |
| loop | node_real_min_k100_us | 3.5335 |  |
| loop | node_q_max | 2.3599 | node_q |
| loop | node_q_k20 | 2.3599 |  |
| loop | node_peak_k20_khz | 337.48 |  |
| loop | node_q_k50 | 1.6321 |  |
| loop | node_peak_k50_khz | 503.79 |  |
| loop | node_q_k100 | 0.84478 |  |
| loop | node_peak_k100_khz | 719.86 |  |
| linearity | ceq_5mv_pf | 458.82 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 459 |  |
| linearity | vd_15mv_amp_mv | 14.999 |  |
| linearity | ceq_change_pct | 0.039032 | ceq_linearity |
| admittance | phase_min_deg | 84.559 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 458.78 | ceq_k50 |
| admittance | ceq_k100_pf | 904.04 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 0.86717 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 4.5352 | ceq_dc60 |
| cccii | ax | 0.82611 | conveyor_gain |
| cccii | rx_kohm | 267.67 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 4.9401e-05 |  |
| startup | ready_us | 49.401 |  |
| startup | startup_ms | 0.41027 | startup |
| local_loops | ota2_pm_deg | 88.683 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 88.683 |  |
| local_loops | ota2_pm_k100_deg | 88.835 |  |
| local_loops | ota3_pm_deg | 82.51 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 82.51 |  |
| local_loops | ota3_pm_k100_deg | 86.304 |  |
| local_loops | vref_t_max | 0.21026 | vref_node |
| local_loops | conveyor_pm_deg | 90.884 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 3.1823 |  |
| local_loops | conveyor_y_real_min_us | -0.35575 |  |

### 4.3 ss_cold_low_vdd_fast_passives

ss, 3.0 V, vddc 1.08 V, 0 °C, passives bcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2567.8 |  |
| fc | fc_k50_hz | 1097.3 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 564.1 | corner_k100_mismatch |
| fc | fc_ratio | 4.552 | tuning_ratio |
| loop | loop_pm_deg | 91.634 | loop_margin |
| loop | loop_pm_k20_deg | 94.881 |  |
| loop | loop_pm_k50_deg | 92.41 |  |
| loop | loop_pm_k100_deg | 91.634 |  |
| loop | cmfb_pm_deg | 69.634 | cmfb_margin |
| loop | node_real_min_us | 3.4906 | node_passivity |
| loop | node_real_min_k20_us | 3.3088 |  |
| loop | node_real_min_k50_us | 3.3693 |  |
| loop | node_real_min_k100_us | 3.4906 |  |
| loop | node_q_max | 2.2188 | node_q |
| loop | node_q_k20 | 2.2188 |  |
| loop | node_peak_k20_khz | 325.27 |  |
| loop | node_q_k50 | 1.5706 |  |
| loop | node_peak_k50_khz | 481.67 |  |
| loop | node_q_k100 | 0.78887 |  |
| loop | node_peak_k100_khz | 693.03 |  |
| linearity | ceq_5mv_pf | 457.08 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 457.27 |  |
| linearity | vd_15mv_amp_mv | 14.999 |  |
| linearity | ceq_change_pct | 0.04121 | ceq_linearity |
| admittance | phase_min_deg | 84.339 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 457.04 | ceq_k50 |
| admittance | ceq_k100_pf | 900.59 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 0.82312 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 4.7713 | ceq_dc60 |
| cccii | ax | 0.82355 | conveyor_gain |
| cccii | rx_kohm | 284.24 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 6.2859e-05 |  |
| startup | ready_us | 62.859 |  |
| startup | startup_ms | 0.47928 | startup |
| local_loops | ota2_pm_deg | 91.546 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 91.546 |  |
| local_loops | ota2_pm_k100_deg | 91.645 |  |
| local_loops | ota3_pm_deg | 82.748 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 82.748 |  |
| local_loops | ota3_pm_k100_deg | 86.622 |  |
| local_loops | vref_t_max | 0.20622 | vref_node |
| local_loops | conveyor_pm_deg | 91.019 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 3.0188 |  |
| local_loops | conveyor_y_real_min_us | -0.34362 |  |

### 4.4 ff_hot_high_vdd_slow_passives

ff, 3.6 V, vddc 1.32 V, 70 °C, passives wcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2113.6 |  |
| fc | fc_k50_hz | 903.07 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 464.9 | corner_k100_mismatch |
| fc | fc_ratio | 4.5463 | tuning_ratio |
| loop | loop_pm_deg | 91.588 | loop_margin |
| loop | loop_pm_k20_deg | 94.623 |  |
| loop | loop_pm_k50_deg | 92.307 |  |
| loop | loop_pm_k100_deg | 91.588 |  |
| loop | cmfb_pm_deg | 68.246 | cmfb_margin |
| loop | node_real_min_us | 3.6485 | node_passivity |
| loop | node_real_min_k20_us | 3.3742 |  |
| loop | node_real_min_k50_us | 3.463 |  |
| loop | node_real_min_k100_us | 3.6485 |  |
| loop | node_q_max | 1.1466 | node_q |
| loop | node_q_k20 | 1.1466 |  |
| loop | node_peak_k20_khz | 327.72 |  |
| loop | node_q_k50 | 0.6601 |  |
| loop | node_peak_k50_khz | 586.48 |  |
| loop | node_q_k100 | 1.0741 |  |
| loop | node_peak_k100_khz | 1315.2 |  |
| linearity | ceq_5mv_pf | 565.45 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 565.52 |  |
| linearity | vd_15mv_amp_mv | 15 |  |
| linearity | ceq_change_pct | 0.012401 | ceq_linearity |
| admittance | phase_min_deg | 83.46 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 565.41 | ceq_k50 |
| admittance | ceq_k100_pf | 1113.3 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 0.27396 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 1.2467 | ceq_dc60 |
| cccii | ax | 0.82669 | conveyor_gain |
| cccii | rx_kohm | 278.18 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 5.5553e-05 |  |
| startup | ready_us | 55.553 |  |
| startup | startup_ms | 0.60097 | startup |
| local_loops | ota2_pm_deg | 96.912 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 96.916 |  |
| local_loops | ota2_pm_k100_deg | 96.912 |  |
| local_loops | ota3_pm_deg | 83.374 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 83.374 |  |
| local_loops | ota3_pm_k100_deg | 87.848 |  |
| local_loops | vref_t_max | 0.17001 | vref_node |
| local_loops | conveyor_pm_deg | 91.463 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 3.1392 |  |
| local_loops | conveyor_y_real_min_us | -0.3593 |  |

### 4.5 ss_cold_high_vdd_fast_passives

ss, 3.6 V, vddc 1.32 V, 0 °C, passives bcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2549.2 |  |
| fc | fc_k50_hz | 1088.9 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 561.06 | corner_k100_mismatch |
| fc | fc_ratio | 4.5435 | tuning_ratio |
| loop | loop_pm_deg | 91.613 | loop_margin |
| loop | loop_pm_k20_deg | 94.811 |  |
| loop | loop_pm_k50_deg | 92.375 |  |
| loop | loop_pm_k100_deg | 91.613 |  |
| loop | cmfb_pm_deg | 69.537 | cmfb_margin |
| loop | node_real_min_us | 3.4998 | node_passivity |
| loop | node_real_min_k20_us | 3.3102 |  |
| loop | node_real_min_k50_us | 3.3723 |  |
| loop | node_real_min_k100_us | 3.4998 |  |
| loop | node_q_max | 2.2168 | node_q |
| loop | node_q_k20 | 2.2168 |  |
| loop | node_peak_k20_khz | 329.23 |  |
| loop | node_q_k50 | 1.5526 |  |
| loop | node_peak_k50_khz | 488.93 |  |
| loop | node_q_k100 | 0.76989 |  |
| loop | node_peak_k100_khz | 710.39 |  |
| linearity | ceq_5mv_pf | 461.14 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 461.34 |  |
| linearity | vd_15mv_amp_mv | 14.999 |  |
| linearity | ceq_change_pct | 0.042315 | ceq_linearity |
| admittance | phase_min_deg | 84.373 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 461.09 | ceq_k50 |
| admittance | ceq_k100_pf | 908.47 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 1.0102 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 5.5129 | ceq_dc60 |
| cccii | ax | 0.82439 | conveyor_gain |
| cccii | rx_kohm | 282.96 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 6.4981e-05 |  |
| startup | ready_us | 64.981 |  |
| startup | startup_ms | 0.57004 | startup |
| local_loops | ota2_pm_deg | 91.744 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 91.744 |  |
| local_loops | ota2_pm_k100_deg | 91.798 |  |
| local_loops | ota3_pm_deg | 82.691 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 82.691 |  |
| local_loops | ota3_pm_k100_deg | 86.612 |  |
| local_loops | vref_t_max | 0.20349 | vref_node |
| local_loops | conveyor_pm_deg | 91.019 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 3.0315 |  |
| local_loops | conveyor_y_real_min_us | -0.347 |  |

### 4.6 ff_hot_low_vdd_slow_passives

ff, 3.0 V, vddc 1.08 V, 70 °C, passives wcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2129.3 |  |
| fc | fc_k50_hz | 909.73 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 468.33 | corner_k100_mismatch |
| fc | fc_ratio | 4.5466 | tuning_ratio |
| loop | loop_pm_deg | 91.611 | loop_margin |
| loop | loop_pm_k20_deg | 94.691 |  |
| loop | loop_pm_k50_deg | 92.341 |  |
| loop | loop_pm_k100_deg | 91.611 |  |
| loop | cmfb_pm_deg | 68.273 | cmfb_margin |
| loop | node_real_min_us | 3.6459 | node_passivity |
| loop | node_real_min_k20_us | 3.3729 |  |
| loop | node_real_min_k50_us | 3.4614 |  |
| loop | node_real_min_k100_us | 3.6459 |  |
| loop | node_q_max | 1.153 | node_q |
| loop | node_q_k20 | 1.153 |  |
| loop | node_peak_k20_khz | 322.85 |  |
| loop | node_q_k50 | 0.66812 |  |
| loop | node_peak_k50_khz | 571.48 |  |
| loop | node_q_k100 | 1.0334 |  |
| loop | node_peak_k100_khz | 1297.2 |  |
| linearity | ceq_5mv_pf | 560.69 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 560.76 |  |
| linearity | vd_15mv_amp_mv | 15 |  |
| linearity | ceq_change_pct | 0.012052 | ceq_linearity |
| admittance | phase_min_deg | 83.423 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 560.65 | ceq_k50 |
| admittance | ceq_k100_pf | 1104.2 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 0.22136 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 1.0941 | ceq_dc60 |
| cccii | ax | 0.82586 | conveyor_gain |
| cccii | rx_kohm | 279.39 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 5.2132e-05 |  |
| startup | ready_us | 52.132 |  |
| startup | startup_ms | 0.47011 | startup |
| local_loops | ota2_pm_deg | 96.804 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 96.804 |  |
| local_loops | ota2_pm_k100_deg | 96.818 |  |
| local_loops | ota3_pm_deg | 83.418 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 83.418 |  |
| local_loops | ota3_pm_k100_deg | 87.846 |  |
| local_loops | vref_t_max | 0.17259 | vref_node |
| local_loops | conveyor_pm_deg | 91.472 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 3.1292 |  |
| local_loops | conveyor_y_real_min_us | -0.35558 |  |

### 4.7 ss_hot_low_vdd

ss, 3.0 V, vddc 1.08 V, 70 °C, passives wcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2116.1 |  |
| fc | fc_k50_hz | 905.31 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 466.02 | corner_k100_mismatch |
| fc | fc_ratio | 4.5408 | tuning_ratio |
| loop | loop_pm_deg | 91.617 | loop_margin |
| loop | loop_pm_k20_deg | 94.739 |  |
| loop | loop_pm_k50_deg | 92.362 |  |
| loop | loop_pm_k100_deg | 91.617 |  |
| loop | cmfb_pm_deg | 68.756 | cmfb_margin |
| loop | node_real_min_us | 3.5768 | node_passivity |
| loop | node_real_min_k20_us | 3.3057 |  |
| loop | node_real_min_k50_us | 3.3939 |  |
| loop | node_real_min_k100_us | 3.5768 |  |
| loop | node_q_max | 1.1468 | node_q |
| loop | node_q_k20 | 1.1468 |  |
| loop | node_peak_k20_khz | 314.41 |  |
| loop | node_q_k50 | 0.67348 |  |
| loop | node_peak_k50_khz | 542.31 |  |
| loop | node_q_k100 | 0.93711 |  |
| loop | node_peak_k100_khz | 1274.2 |  |
| linearity | ceq_5mv_pf | 551.79 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 551.86 |  |
| linearity | vd_15mv_amp_mv | 15 |  |
| linearity | ceq_change_pct | 0.011813 | ceq_linearity |
| admittance | phase_min_deg | 83.314 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 551.75 | ceq_k50 |
| admittance | ceq_k100_pf | 1086.4 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 0.1716 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 0.94747 | ceq_dc60 |
| cccii | ax | 0.81662 | conveyor_gain |
| cccii | rx_kohm | 286.95 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 5.4043e-05 |  |
| startup | ready_us | 54.043 |  |
| startup | startup_ms | 0.5602 | startup |
| local_loops | ota2_pm_deg | 97.058 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 97.058 |  |
| local_loops | ota2_pm_k100_deg | 97.083 |  |
| local_loops | ota3_pm_deg | 83.403 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 83.403 |  |
| local_loops | ota3_pm_k100_deg | 87.842 |  |
| local_loops | vref_t_max | 0.16929 | vref_node |
| local_loops | conveyor_pm_deg | 91.519 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 3.0677 |  |
| local_loops | conveyor_y_real_min_us | -0.3428 |  |

### 4.8 tt

tt, 3.3 V, vddc 1.2 V, 27 °C, passives typical.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2316.1 |  |
| fc | fc_k50_hz | 990.44 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 510.02 | corner_k100_mismatch |
| fc | fc_ratio | 4.5412 | tuning_ratio |
| loop | loop_pm_deg | 91.61 | loop_margin |
| loop | loop_pm_k20_deg | 94.751 |  |
| loop | loop_pm_k50_deg | 92.359 |  |
| loop | loop_pm_k100_deg | 91.61 |  |
| loop | cmfb_pm_deg | 69.037 | cmfb_margin |
| loop | node_real_min_us | 3.5756 | node_passivity |
| loop | node_real_min_k20_us | 3.3441 |  |
| loop | node_real_min_k50_us | 3.4195 |  |
| loop | node_real_min_k100_us | 3.5756 |  |
| loop | node_q_max | 1.5434 | node_q |
| loop | node_q_k20 | 1.5434 |  |
| loop | node_peak_k20_khz | 322.29 |  |
| loop | node_q_k50 | 0.98332 |  |
| loop | node_peak_k50_khz | 506.99 |  |
| loop | node_q_k100 | 0.66613 |  |
| loop | node_peak_k100_khz | 1166.8 |  |
| linearity | ceq_5mv_pf | 511.81 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 511.91 |  |
| linearity | vd_15mv_amp_mv | 14.999 |  |
| linearity | ceq_change_pct | 0.02038 | ceq_linearity |
| admittance | phase_min_deg | 83.876 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 511.77 | ceq_k50 |
| admittance | ceq_k100_pf | 1008.1 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 0.43206 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 2.186 | ceq_dc60 |
| cccii | ax | 0.82593 | conveyor_gain |
| cccii | rx_kohm | 281.95 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 5.9112e-05 |  |
| startup | ready_us | 59.112 |  |
| startup | startup_ms | 0.55402 | startup |
| local_loops | ota2_pm_deg | 95.114 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 95.114 |  |
| local_loops | ota2_pm_k100_deg | 95.133 |  |
| local_loops | ota3_pm_deg | 83.088 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 83.088 |  |
| local_loops | ota3_pm_k100_deg | 87.296 |  |
| local_loops | vref_t_max | 0.18642 | vref_node |
| local_loops | conveyor_pm_deg | 91.271 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 3.0739 |  |
| local_loops | conveyor_y_real_min_us | -0.35155 |  |

### 4.9 slow

ss, 3.0 V, vddc 1.08 V, 0 °C, passives wcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2100 |  |
| fc | fc_k50_hz | 899.12 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 462.94 | corner_k100_mismatch |
| fc | fc_ratio | 4.5363 | tuning_ratio |
| loop | loop_pm_deg | 91.638 | loop_margin |
| loop | loop_pm_k20_deg | 94.854 |  |
| loop | loop_pm_k50_deg | 92.408 |  |
| loop | loop_pm_k100_deg | 91.638 |  |
| loop | cmfb_pm_deg | 69.608 | cmfb_margin |
| loop | node_real_min_us | 3.6089 | node_passivity |
| loop | node_real_min_k20_us | 3.3262 |  |
| loop | node_real_min_k50_us | 3.4183 |  |
| loop | node_real_min_k100_us | 3.6089 |  |
| loop | node_q_max | 1.1064 | node_q |
| loop | node_q_k20 | 1.1064 |  |
| loop | node_peak_k20_khz | 309.92 |  |
| loop | node_q_k50 | 0.63822 |  |
| loop | node_peak_k50_khz | 547.33 |  |
| loop | node_q_k100 | 1.0909 |  |
| loop | node_peak_k100_khz | 1228.2 |  |
| linearity | ceq_5mv_pf | 558.62 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 558.69 |  |
| linearity | vd_15mv_amp_mv | 14.999 |  |
| linearity | ceq_change_pct | 0.012456 | ceq_linearity |
| admittance | phase_min_deg | 83.112 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 558.58 | ceq_k50 |
| admittance | ceq_k100_pf | 1100.3 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 0.19233 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 1.0612 | ceq_dc60 |
| cccii | ax | 0.82326 | conveyor_gain |
| cccii | rx_kohm | 298.4 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 6.487e-05 |  |
| startup | ready_us | 64.87 |  |
| startup | startup_ms | 0.62105 | startup |
| local_loops | ota2_pm_deg | 99.893 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 99.893 |  |
| local_loops | ota2_pm_k100_deg | 99.9 |  |
| local_loops | ota3_pm_deg | 83.769 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 83.769 |  |
| local_loops | ota3_pm_k100_deg | 88.35 |  |
| local_loops | vref_t_max | 0.16982 | vref_node |
| local_loops | conveyor_pm_deg | 91.73 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 2.9613 |  |
| local_loops | conveyor_y_real_min_us | -0.34357 |  |

### 4.10 fast

ff, 3.6 V, vddc 1.32 V, 70 °C, passives bcs.

| bench | figure | value | rows |
|---|---|---|---|
| fc | fc_k20_hz | 2580.7 |  |
| fc | fc_k50_hz | 1101.5 | corner_k50, corner_k50_mismatch |
| fc | fc_k100_hz | 566.46 | corner_k100_mismatch |
| fc | fc_ratio | 4.5558 | tuning_ratio |
| loop | loop_pm_deg | 91.59 | loop_margin |
| loop | loop_pm_k20_deg | 94.678 |  |
| loop | loop_pm_k50_deg | 92.32 |  |
| loop | loop_pm_k100_deg | 91.59 |  |
| loop | cmfb_pm_deg | 68.257 | cmfb_margin |
| loop | node_real_min_us | 3.5413 | node_passivity |
| loop | node_real_min_k20_us | 3.358 |  |
| loop | node_real_min_k50_us | 3.4179 |  |
| loop | node_real_min_k100_us | 3.5413 |  |
| loop | node_q_max | 2.3541 | node_q |
| loop | node_q_k20 | 2.3541 |  |
| loop | node_peak_k20_khz | 341.78 |  |
| loop | node_q_k50 | 1.6129 |  |
| loop | node_peak_k50_khz | 511.39 |  |
| loop | node_q_k100 | 0.82608 |  |
| loop | node_peak_k100_khz | 736.63 |  |
| linearity | ceq_5mv_pf | 463.07 |  |
| linearity | vd_5mv_amp_mv | 5 |  |
| linearity | ceq_15mv_pf | 463.25 |  |
| linearity | vd_15mv_amp_mv | 14.999 |  |
| linearity | ceq_change_pct | 0.040183 | ceq_linearity |
| admittance | phase_min_deg | 84.59 | admittance_phase, admittance_phase_stretch |
| admittance | ceq_k50_pf | 463.02 | ceq_k50 |
| admittance | ceq_k100_pf | 912.22 | ceq_k100 |
| admittance | ceq_dc25_change_pct | 1.0429 | ceq_dc25 |
| admittance | ceq_dc60_change_pct | 5.1794 | ceq_dc60 |
| cccii | ax | 0.82699 | conveyor_gain |
| cccii | rx_kohm | 266.88 | conveyor_rx |
| startup | code_end | 5 |  |
| startup | ready_s | 5.2382e-05 |  |
| startup | ready_us | 52.382 |  |
| startup | startup_ms | 0.52267 | startup |
| local_loops | ota2_pm_deg | 88.899 | ota2_margin |
| local_loops | ota2_pm_k20_deg | 88.899 |  |
| local_loops | ota2_pm_k100_deg | 88.999 |  |
| local_loops | ota3_pm_deg | 82.445 | ota3_margin |
| local_loops | ota3_pm_k20_deg | 82.445 |  |
| local_loops | ota3_pm_k100_deg | 86.289 |  |
| local_loops | vref_t_max | 0.20711 | vref_node |
| local_loops | conveyor_pm_deg | 90.889 | conveyor_margin |
| local_loops | conveyor_x_real_min_us | 3.1904 |  |
| local_loops | conveyor_y_real_min_us | -0.35951 |  |

## 5 Row verdicts

signoff gives each row one verdict over all the corners of a bench's run and names the corner nearest the specification's limit, so a row met here is met at every corner above. With the corners given on the command line, signoff judges every row at all of them, also a row that the specification states at fewer corners. Such a row is marked, and its verdict beyond those corners informs without gating. Stretch rows gate nothing.

| bench | row | verdict | figure, limit and corner |
|---|---|---|---|
| fc | corner_k50 | met on the schematic | 1110.65 Hz (at least 750, at most 1250) at ff_hot_low_vdd; 10 values from 892.86 to 1110.7 |
| fc | tuning_ratio | met on the schematic (specified at tt only) | 4.53626 (at least 4.5) at slow; 10 values from 4.5363 to 4.5651 |
| loop | loop_margin | met on the schematic | 91.5881 deg (at least 60) at ff_hot_high_vdd_slow_passives; 10 values from 91.588 to 91.638 |
| loop | cmfb_margin | met on the schematic | 68.2463 deg (at least 60) at ff_hot_high_vdd_slow_passives; 10 values from 68.246 to 69.634 |
| loop | node_passivity | met on the schematic | 3.49063 uS (at least 1) at ss_cold_low_vdd_fast_passives; 10 values from 3.4906 to 3.6485 |
| loop | node_q | met on the schematic | 2.35986 (at most 5) at ff_hot_low_vdd; 10 values from 1.1064 to 2.3599 |
| linearity | ceq_linearity | met on the schematic (specified at slow only) | 0.0423153 % (at most 10) at ss_cold_high_vdd_fast_passives; 10 values from 0.011813 to 0.042315 |
| admittance | admittance_phase | met on the schematic | 83.1123 deg (at least 80) at slow; 10 values from 83.112 to 84.59 |
| admittance | ceq_k50 | missed on the schematic (specified at tt only) | 565.412 pF (at least 450, at most 550) at ff_hot_high_vdd_slow_passives; 10 values from 457.04 to 565.41, 5 outside |
| admittance | ceq_k100 | met on the schematic | 1113.35 pF (at least 750, at most 1250) at ff_hot_high_vdd_slow_passives; 10 values from 900.59 to 1113.3 |
| admittance | admittance_phase_stretch | missed on the schematic (stretch) | 83.1123 deg (at least 85) at slow; 10 values from 83.112 to 84.59, 10 outside |
| admittance | ceq_dc25 | met on the schematic | 1.04288 % (at most 10) at fast; 10 values from 0.1716 to 1.0429 |
| admittance | ceq_dc60 | met on the schematic | 5.51287 % (at most 10) at ss_cold_high_vdd_fast_passives; 10 values from 0.94747 to 5.5129 |
| cccii | conveyor_gain | met on the schematic | 0.8166184 (at least 0.75) at ss_hot_low_vdd; 10 values from 0.81662 to 0.82699 |
| cccii | conveyor_rx | met on the schematic | 298.4002 kOhm (at most 330) at slow; 10 values from 266.88 to 298.4 |
| startup | startup | met on the schematic | 0.665714 ms (at most 2) at ss_cold_high_vdd; 10 values from 0.41027 to 0.66571 |
| local_loops | ota2_margin | met on the schematic | 88.683 deg (at least 60) at ff_hot_low_vdd; 10 values from 88.683 to 99.992 |
| local_loops | ota3_margin | met on the schematic | 82.4455 deg (at least 60) at fast; 10 values from 82.445 to 83.769 |
| local_loops | vref_node | met on the schematic | 0.210262 (at most 0.5) at ff_hot_low_vdd; 10 values from 0.16755 to 0.21026 |
| local_loops | conveyor_margin | met on the schematic | 90.8841 deg (at least 60) at ff_hot_low_vdd; 10 values from 90.884 to 91.73 |

## 6 Rows missed and benches without figures

The rows below were not met in this run.

- ceq_k50 (admittance, specified at tt only) was missed on the schematic, 565.412 pF (at least 450, at most 550) at ff_hot_high_vdd_slow_passives; 10 values from 457.04 to 565.41, 5 outside
- admittance_phase_stretch (admittance, stretch) was missed on the schematic, 83.1123 deg (at least 85) at slow; 10 values from 83.112 to 84.59, 10 outside

Every bench printed its figures at every corner.
