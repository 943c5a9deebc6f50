| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| filter corner frequency at k = 50, with the extracted core | at least 750, at most 1250 | 1114 | Hz | fast | 906.12 | 1114 | met on the schematic |
| corner at k = 20 over corner at k = 100 | at least 4.5 | 4.5563 |  | tt | 4.5563 | 4.5563 | met on the schematic |
| least phase of the multiplier admittance from 300 Hz to 3 kHz at k = 50 | at least 80 | 83.487 | deg | slow | 83.487 | 84.898 | met on the schematic |
| change of C_eq between 5 mV and 15 mV differential drive at 1 kHz and k = 50 | at most 10 | 0.011869 | % | slow | 0.011869 | 0.011869 | met on the schematic |
| sigma of the untrimmed differential output offset at k = 50 | at most 20 | 12.487 | mV | tt, sigma of 30 samples | 12.487 | 12.487 | met on the schematic |
| settling to 2% after a 20 mV input step at k = 100 | at most 2.5 | 1.3457 | ms | slow | 1.1046 | 1.3457 | met on the schematic |
| overshoot after a 20 mV input step at k = 100 | at most 10 | 0.0013555 | % | slow | 0.00023878 | 0.0013555 | met on the schematic |
| supply power at 3.3 V and k = 100 | at most 40 | 35.8 | uW | tt | 35.8 | 35.8 | met on the schematic |
| floating capacitance at k = 50 and 1 kHz | at least 450, at most 550 | 510.12 | pF | tt | 510.12 | 510.12 | met on the schematic |
| floating capacitance at k = 100 and 1 kHz | at least 750, at most 1250 | 1096.7 | pF | slow | 909.26 | 1096.7 | met on the schematic |
| least phase margin of the differential filter loop at k = 20, 50 and 100 | at least 60 | 91.547 | deg | fast | 91.547 | 91.591 | met on the schematic |
| phase margin of the output common-mode loop | at least 60 | 67.287 | deg | fast | 67.287 | 68.714 | met on the schematic |
| least real part of the admittance into outp-outn from 1 kHz to 20 MHz at k = 100 | at least 1 | 3.5515 | uS | fast | 3.5515 | 3.6041 | met on the schematic |
| time from the supply ramp until the outputs settle, stored code 5, with the start-up hold | at most 2 | 0.99204 | ms | slow | 0.83825 | 0.99204 | met on the schematic |
| Verilog-A model against the transistors on the corner frequency at k = 50 | at most 10 | 0.5362 | % | fast | 0.032715 | 0.5362 | met on the schematic |
| self-checking bench of the k-select control logic | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| outputs left unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst setup slack at the slow and fast Liberty corners with a 5% derate | at least 0 | 76.332 | ns | tt | 76.332 | 76.332 | met on the schematic |
| worst hold slack at the slow and fast Liberty corners with a 5% derate | at least 0 | 0.3012 | ns | tt | 0.3012 | 0.3012 | met on the schematic |
| violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| admittance_phase_stretch | at least 85 | 83.487 | deg | slow | 83.487 | 84.898 | missed on the schematic (stretch) |
| offset_sigma_stretch | at most 10 | 12.487 | mV | tt, sigma of 30 samples | 12.487 | 12.487 | missed on the schematic (stretch) |
| change of C_eq at k = 50 with 25 mV of DC across the terminals, either sign | at most 10 | 1.0245 | % | fast | 0.18978 | 1.0245 | met on the schematic |
| change of C_eq at k = 50 with 60 mV of DC across the terminals, either sign, the VCVS window | at most 10 | 5.0805 | % | fast | 1.0492 | 5.0805 | met on the schematic |
| three sigma of the differential output offset at k = 100, inside the window where C_eq holds | at most 25 | 79.022 | mV | tt, 3sigma of 30 samples | -61.491 | 79.022 | missed on the schematic |
| corner at k = 50 within 25% of 1 kHz in every mismatch sample | at least 750, at most 1250 | 934.24 | Hz | tt sample 14 | 934.24 | 1054.6 | met on the schematic |
| corner at k = 100 within 25% of 500 Hz in every mismatch sample | at least 375, at most 625 | 453.62 | Hz | tt sample 24 | 453.62 | 535.92 | met on the schematic |
| gain v_X/v_Y of the conveyor, which sets C_eq with the CCCS ratio | at least 0.75 | 0.82325 |  | slow | 0.82325 | 0.82695 | met on the schematic |
| X resistance of the conveyor, which keeps the r_x C_L pole above 48 kHz | at most 330 | 298.5 | kOhm | slow | 266.95 | 298.5 | met on the schematic |
| start-up time with the core up first and a 1 ms vdd ramp | at most 2 | 1.5362 | ms | tt | 1.0495 | 1.5362 | met on the schematic |
| largest select code at the analog side while vddc is still absent | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| least phase margin of the OTA2 loop at vy at k = 20 and 100, terminals and vref at AC ground | at least 60 | 94.045 | deg | fast | 94.045 | 105.24 | met on the schematic |
| least phase margin of the OTA3 loop at vz at k = 20 and 100, terminals and vref at AC ground | at least 60 | 83.143 | deg | fast | 83.143 | 84.605 | met on the schematic |
| largest loop gain Y_m/Y_b of the vref node, multiplier port against the bias tree, at k = 20 and 100 | at most 0.5 | 0.20219 |  | fast | 0.16465 | 0.20219 | met on the schematic |
| phase margin of Y_x/Y_CL, the conveyor's X node with C_L, which holds no loop of its own | at least 60 | 90.271 | deg | fast | 90.271 | 91.173 | met on the schematic |
| largest quality factor of the impedance peak between outp and outn above 100 kHz at k = 20, 50 and 100 | at most 5 | 1.847 |  | fast | 1.259 | 1.847 | met on the schematic |
| the model's alpha, the closed VCVS gain of OTA1 over OTA2 from its block run | at least 1.9, at most 2.1 | 1.9381 |  | fast | 1.9381 | 1.9431 | met on the schematic |
| largest deviation of the differential output from the first-order path within 300 us of a code step, inputs at 0 and 20 mV | at most 5 |  | mV |  |  |  | not measured |
| error of the output 0.4 ms after a 20 mV input step applied with an acquisition pulse at code 10, 2% of the step | at most 0.4 | 0.09112 | mV | slow | 0.01952 | 0.09112 | met on the schematic |
| current of the vdd and vddc pins in power-down, from a transient | at most 100 | 3.4249 | nA | fast | 1.1361 | 3.4249 | met on the schematic |
| largest differential output during a 100 us power-down while running | at most 10 | 5.6049 | mV | slow | 4.3864 | 5.6049 | met on the schematic |
| settling of the outputs after the release of a 100 us power-down, the start-up row's time | at most 2 | 0.77244 | ms | slow | 0.70039 | 0.77244 | met on the schematic |
