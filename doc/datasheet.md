<!-- ------------------------------------------------------------------------
     datasheet.md   demkap tunable floating capacitance multiplier
     ------------------------------------------------------------------------ -->

# demkap datasheet

## 1 Design

demkap is a first-order gm-C follower-integrator for the DC-offset-cancellation loop of an optical receiver lane, on IHP SG13G2 with sg13_hv MOS. A weak-inversion transconductor with differential-difference-pair CMFB drives a floating capacitance C_eq across its outputs, and the outputs return to its inverting input, so f_c = G_m/(2π·C_eq). Each of its two inputs is a multi-tanh doublet, so G_m holds within a few percent over the DC offset that the outputs carry.

C_eq is made from one grounded 10 pF cap_cmim, C_L, by a multiplier derived from a general impedance converter. A VCVS of two degenerated OTAs gives α = I_B1/I_B2 = 2. A class-AB translinear CCCII with pmos followers in their own wells acts as the nullor, with C_L at X. A CCCS of OTA3 and the sliced OTA4 gives β = I_B4/(2·I_B3). The result is C_eq = a_X·α·β·C_L, where a_X is the conveyor's gain from Y to X, and β follows the select code, so k = C_eq/C_L = 10 × code.

A series R_d and C_d damper across the outputs, 50 kΩ of rppd and 8 pF of cap_cmim, keeps the real part of the output-node admittance positive up to 20 MHz. A vz lag-lead limits the phase lag of the multiplier above its slow poles, and most of its capacitor is switched by the select code, so its lag at each code's corner frequency is about the same.

The untrimmed output offset is the DC error current at vz times β/G_m. The conveyor's Z mirrors carry rhigh at their sources, which sets their matching without large gates, and the VCVS and the transconductor are linear over the offset that remains, so the corner stays in its window for every mismatch sample.

## 2 Ports

The top cell demkap has the ports below.

| port | direction | description |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V analog supply |
| vddc | supply | 1.08 V to 1.32 V core supply, used only by the level shifters and the ready output |
| vss | ground | substrate and analog ground |
| ibias | input | PTAT reference, 100 nA at 27 °C, drawn from vdd through the bias tree |
| inp, inn | input | differential input, common mode 1.3 V to 1.7 V |
| outp, outn | output | filtered differential output, common mode equal to the input's |
| k3, k2, k1, k0 | input | select code in 1.2 V CMOS levels, k = 10 × code |
| ready | output | high in the vddc domain once vdd and the bias current are valid |

The control block demkap_ctrl sits in the 1.2 V core and drives k3..k0. Its ports are listed below.

| port | direction | description |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, active low, sets the output code to 0 and the stored code to 5 |
| analog_ready | input | demkap's ready, synchronised in two stages |
| k_load | input | stores k_code, clamped to 2 to 10 |
| k_code[3:0] | input | requested code |
| k[3:0] | output | code to demkap, 0 during the start-up hold |
| k_clamped | output | high when the last stored code had to be clamped |

## 3 Select code

Codes 2 to 10 are specified. Code 0 turns the CCCS off, and demkap_ctrl drives it for 512 cycles after ready rises, so that C_L charges before the multiplier acts. The table below gives the nominal values of each specified code.

| code | k | OTA4 tail | C_eq | f_c |
|---|---|---|---|---|
| 2 | 20 | 0.6 µA | 200 pF | 2.5 kHz |
| 5 | 50 | 1.5 µA | 500 pF | 1 kHz |
| 10 | 100 | 3.0 µA | 1 nF | 500 Hz |

## 4 Blocks

The circuit is built from the leaf blocks below, one hand-written SPICE subcircuit a file under spice/.

| block | function | bias at typical |
|---|---|---|
| transconductor | two weak-inversion multi-tanh doublets into shared pmos loads | 340 nA a tail, four tails |
| cmfb | differential-difference pairs setting the output common mode to the input's | 300 nA |
| ota_wide | OTA1 and OTA2, degenerated pairs with mirror loads | 600 nA and 300 nA |
| cccii | class-AB translinear conveyor with degenerated Z mirrors | I_0 = 70 nA |
| cl | C_L, sixteen cap_cmim units for a common-centroid array | |
| ota | OTA3, plain weak-inversion pair | I_B3 = 24.5 nA |
| ota_dual | OTA4, fifteen unit pairs of 9.8 µm² in binary groups with two opposite outputs | code × 300 nA |
| damper | rppd and cap_cmim in series across the outputs | |
| bias | PTAT mirror tree of 25 nA units, vref and the select branches | 100 nA reference |
| level_shifter | select bit from vddc to vdd, low whenever vddc is absent | no static current |
| analog_ready | vdd and bias-current monitor for the core | 50 nA |

## 5 Conditions

The sign-off corners are given below. Mismatch runs use 30 fixed seeds at the typical corner.

| corner | process | vdd | vddc | temperature | passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 °C | typical |
| slow | ss | 3.0 V | 1.08 V | 0 °C | wcs |
| fast | ff | 3.6 V | 1.32 V | 70 °C | bcs |

The benches drive the inputs from 50 kΩ a side with 1 µs edges, and load the outputs with the feedback stage, an hv nmos pair of W = 20 µm and L = 1 µm with a 10 µA tail, on a supply of its own.

## 6 Results

All figures in this section come from run S2, the whole `signoff run signoff/demkap.toml` on commit 9fe4aa7's circuits, on the schematic netlist with junction areas and estimated wire loads. Its verdict was SIGNOFF OPEN. No layout is extracted yet. The table below gives each row of the specification at the three corners, where the row names them.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| corner_k50 | 750 Hz to 1250 Hz | 996.9 Hz | 904.0 Hz | 1109.3 Hz |
| tuning_ratio | at least 4.5 | 4.550 | | |
| admittance_phase | at least 80° | 84.08° | 83.35° | 84.77° |
| ceq_linearity | at most 10% | | 0.012% | |
| offset_sigma | at most 20 mV | 10.88 mV | | |
| step_settle | at most 2.5 ms | 1.224 ms | 1.348 ms | 1.109 ms |
| step_overshoot | at most 10% | under 0.01% | under 0.01% | under 0.01% |
| power | at most 40 µW | 36.80 µW | | |
| ceq_k50 | 450 pF to 550 pF | 509.1 pF | | |
| ceq_k100 | 750 pF to 1250 pF | 1002.9 pF | 1095.1 pF | 906.9 pF |
| loop_margin | at least 60° | 91.58° | 91.61° | 91.56° |
| cmfb_margin | at least 60° | 68.20° | 68.78° | 67.39° |
| node_passivity | at least 1 µS | 3.567 µS | 3.599 µS | 3.535 µS |
| startup | at most 2 ms | 0.433 ms | 0.628 ms | 0.359 ms |

The stretch rows are missed: the least phase is 83.35° at slow against 85°, and the offset sigma is 10.88 mV against 10 mV.

The project's own rows, which answer the design reviews, are given below from the same run. The mismatch rows hold every one of the 30 seeds at typical.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| ceq_dc25 | at most 10% | 0.43% | 0.19% | 1.04% |
| ceq_dc60 | at most 10% | 2.18% | 1.06% | 5.17% |
| offset_k100 | 3σ at most 25 mV | 58.6 mV (missed, out of reach) | | |
| corner_k50_mismatch | 750 Hz to 1250 Hz | 942.2 Hz to 1063.0 Hz | | |
| corner_k100_mismatch | 375 Hz to 625 Hz | 477.8 Hz to 544.6 Hz | | |
| conveyor_gain | at least 0.75 | 0.826 | 0.823 | 0.827 |
| conveyor_rx | at most 330 kΩ | 282.0 kΩ | 298.5 kΩ | 266.9 kΩ |
| startup_slow_vdd | at most 2 ms | 1.471 ms | 1.614 ms | 1.525 ms |
| code_before_core | 0 | 0 | 0 | 0 |
| ota2_margin | at least 60° | 99.70° | 104.81° | 93.43° |
| ota3_margin | at least 60° | 84.19° | 84.92° | 83.51° |
| vref_node | at most 0.5 | 0.189 | 0.171 | 0.209 |
| conveyor_margin | at least 60° | 90.14° | 90.34° | 89.97° |
| node_q | at most 5 | 2.09 | 1.52 | 2.98 |

The power at typical splits into 11.151 µA from vdd and under 1 pA from vddc. The feedback stage draws its 10.0 µA from a supply of its own and is not counted.

Run S2 took 2 min 44 s of wall time on an 8-core machine, with 19 min 40 s of user CPU time.

## 7 Stability

Each feedback amplifier's loop gain is measured at the three corners. The filter loop and the CMFB loop are broken in demkap_open, and OTA2's unity feedback at vy and OTA3's at vz are broken in multiplier_open, where a voltage and a current are injected together at the feedback gate. While those two loops are measured the terminals and vref are held at AC ground, and the vref node is judged apart by its loop gain against the bias tree. The conveyor holds no loop of its own, since nothing returns from X to B, A or H, so its X node is judged with C_L by the margin of Y_x/Y_CL. No block biases itself, since every tail and diode is fed from the PTAT reference. A one-off deck, run during the design on an intermediate version of the circuits and not kept in the project, held the reference at zero and drew 2.8 nA, 1.6 nA and 7.1 nA from vdd at tt, slow and fast, against 7 µA to 9 µA with the reference.

## 8 Offset budget and crossings

The offset budget by block is generated by `make offset-budget` (run B1 on commit 9fe4aa7). It gives the conveyor's Z mirrors 7.3 mV, OTA3 6.7 mV, OTA4 4.2 mV and the transconductor 1.8 mV at k = 50, against 10.9 mV for all blocks together, and the systematic offset is 1.9 mV.

The crossings of the specification's ranges are run outside CI by `make crossings` (run C1 on commit 9fe4aa7), which runs each block's shortest bench once at seven crossings beside the three corners. Every bench gave every figure at every crossing, and every row held at every crossing except ceq_k50, which the specification states at typical alone. It spans 454.4 pF to 562.7 pF over the crossings, because C_eq follows C_L and so the ±10% of cap_cmim at the wcs and bcs corners. The start-up benches run their logic outputs with a 1 µs delay and 1 µs code edges, because shorter ones made ngspice back up past the co-simulated logic at some crossings.

## 9 Open items

The parts not built yet stand in signoff/pending with their reasons: the Verilog-A model, the logic bench and flow of demkap_ctrl, the drawn core with its rule margins, and the planted faults. The own row offset_k100 is out of reach with this multiplier after three recorded attempts, and stays printed as unmet with its best figure.
