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

The circuit is built from the leaf blocks below, one hand-written SPICE subcircuit a file under spice/. The conveyor, C_L, OTA3, OTA4, the lag-lead and the damper form the subcircuit core, which is drawn as one cell (section 5). The multiplier holds OTA1, OTA2 and the core.

| block | function | bias at typical |
|---|---|---|
| transconductor | two weak-inversion multi-tanh doublets into shared pmos loads | 340 nA a tail, four tails |
| cmfb | differential-difference pairs setting the output common mode to the input's | 300 nA |
| ota_wide | OTA1 and OTA2, degenerated pairs with mirror loads | 600 nA and 300 nA |
| cccii | class-AB translinear conveyor with degenerated and bypassed Z mirrors | I_0 = 70 nA |
| cl | C_L, sixteen cap_cmim units for a common-centroid array | |
| ota | OTA3, plain weak-inversion pair | I_B3 = 24.5 nA |
| ota_dual | OTA4, fifteen unit pairs of 9.8 µm² in binary groups with two opposite outputs | code × 300 nA |
| lag_lead | R_e of rhigh and C_e of cap_cmim at vz, most of C_e switched by the select bits | |
| damper | rppd and cap_cmim in series across the outputs | |
| bias | PTAT mirror tree of 25 nA units, vref and the select branches | 100 nA reference |
| level_shifter | select bit from vddc to vdd, low whenever vddc is absent | no static current |
| analog_ready | vdd and bias-current monitor for the core | 50 nA |

## 5 Core layout

The core is drawn by layout/core.tcl in Magic from the kit's device generators, one Tcl script a block, and `make layout` writes its GDS under build/. The blocks sit in one row, from left to right C_L, the conveyor, OTA3, the lag-lead, OTA4 and the damper. Their Metal3 pads face a routing channel below the row or one above it, where Metal5 trunks run along the channels and Metal4 stubs and risers join them to the pads. The picture below is made by `make layout-png`.

![core layout](core_layout.png)

Matching is drawn as follows. OTA4's fifteen unit pairs are one interdigitated row with dummies at its ends, and its pmos mirrors and nmos sinks are common-centroid rows with dummies. The conveyor's Z mirrors are common-centroid with dummies, their rhigh sources are folded halves interleaved in the same order, and the four source bypass capacitors sit in two mirrored pairs. OTA3's pair and mirror are split into two units each, common-centroid with dummies. C_L is a 4 × 4 array of 20.4 µm units. Every block is ringed by a substrate guard ring, and Magic's GDS gains the EXTBlock and nSD layers of its poly resistors in layout/resistor_layers.py.

The core alone is judged by signoff/core.toml. The table below gives run K1, `signoff run signoff/core.toml` on commit fef857f's layout, whose verdict was SIGNOFF PASS.

| item | result |
|---|---|
| DRC, the kit's KLayout deck with latch-up and wide-metal rules | 0 errors |
| LVS against spice/core.sp and its blocks | match |
| extraction, capacitance only | 1626 fF of wiring |
| area | 86 762 µm² (546 µm × 159 µm) |
| core_c_k50, β·a_X·C_L at 1 kHz and k = 50, 200 pF to 333 pF | 259.3 pF at tt, 282.8 pF at slow, 235.0 pF at fast |
| planted fault, OTA4's outputs crossed in the routing | caught by LVS |

LVS compares a cap_cmim's two terminals as interchangeable, so the plates of the four bypass capacitors were read from the extracted netlist, where each top plate is on its mirror source.

The project measures two of the kit's rules again on the built GDS with layout/rule_margins.py, as own rows of run K1 with a bound of at least 0. The table below gives the least margin of each. A margin of 2 µm or more prints as 2 µm.

| rule | least margin |
|---|---|
| LU.b, N+ outside a well within 20 µm of a substrate tie | 4.20 µm |
| Metal1 beside a line wider than 0.3 µm | 0.06 µm |
| Metal2 beside a line wider than 0.39 µm | 0.36 µm |
| Metal3 beside a line wider than 0.39 µm | 0.26 µm |
| Metal4 beside a line wider than 0.39 µm | 1.05 µm |
| Metal5 beside a line wider than 0.39 µm | 0.00 µm, the C_L plates at the 0.6 µm rule for lines wider than 10 µm |
| TopMetal2 beside a line wider than 5 µm | no TopMetal2 is drawn |

The wiring of the nets between the blocks, from the extracted netlist of run K1, is given below against the estimates that the schematic carried before the core was drawn.

| net | drawn wiring | former estimate |
|---|---|---|
| x | 80 fF | 20 fF |
| vz | 114 fF | 10 fF |
| t1, t2 | 28 fF, 84 fF | in the 30 fF of outp and outn |
| OTA4 mirror nets d1, d2 | 106 fF, 103 fF | 8 fF |
| conveyor Z mirror nets d3, d4 | 22 fF, 13 fF | 4 fF |

## 6 Conditions

The sign-off corners are given below. Mismatch runs use 30 fixed seeds at the typical corner.

| corner | process | vdd | vddc | temperature | passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 °C | typical |
| slow | ss | 3.0 V | 1.08 V | 0 °C | wcs |
| fast | ff | 3.6 V | 1.32 V | 70 °C | bcs |

The benches drive the inputs from 50 kΩ a side with 1 µs edges, and load the outputs with the feedback stage, an hv nmos pair of W = 20 µm and L = 1 µm with a 10 µA tail, on a supply of its own.

## 7 Results

Every figure in this section comes from one of two whole runs on commit fef857f's circuits and layout. Run E1 is `signoff run signoff/demkap.toml`, the sign-off itself, with the core as its extracted netlist and every other block as schematic, and its verdict was SIGNOFF OPEN. Run V1 is `make schematic-view`, the same rows with the core as schematic, and its verdict was SIGNOFF FAIL, because that configuration does not read signoff/pending. The rows that it failed are exactly those on the pending list. The schematics carry junction areas, the blocks outside the core carry estimated wire loads, and the core's schematic carries none, since LVS refuses them in a drawn cell. signoff marks E1's rows as met on the schematic because the blocks outside the core stay schematic, and its notes list those blocks, which never include the core.

The table below gives each row of the specification at the three corners, where the row names them, for the extracted core (E1) and the schematic core (V1).

| row | limit | E1 tt | E1 slow | E1 fast | V1 tt | V1 slow | V1 fast |
|---|---|---|---|---|---|---|---|
| corner_k50 | 750 Hz to 1250 Hz | 990.4 Hz | 899.1 Hz | 1101.5 Hz | 999.5 Hz | 906.0 Hz | 1112.3 Hz |
| tuning_ratio | at least 4.5 | 4.541 | | | 4.554 | | |
| admittance_phase | at least 80° | 83.88° | 83.11° | 84.59° | 84.17° | 83.44° | 84.85° |
| ceq_linearity | at most 10% | | 0.012% | | | 0.012% | |
| offset_sigma | at most 20 mV | 10.67 mV | | | 11.14 mV | | |
| step_settle | at most 2.5 ms | 1.231 ms | 1.355 ms | 1.116 ms | 1.221 ms | 1.346 ms | 1.106 ms |
| step_overshoot | at most 10% | under 0.01% | under 0.01% | under 0.01% | under 0.01% | under 0.01% | under 0.01% |
| power | at most 40 µW | 36.80 µW | | | 36.80 µW | | |
| ceq_k50 | 450 pF to 550 pF | 511.8 pF | | | 508.1 pF | | |
| ceq_k100 | 750 pF to 1250 pF | 1008.1 pF | 1100.3 pF | 912.2 pF | 1001.0 pF | 1093.2 pF | 904.9 pF |
| loop_margin | at least 60° | 91.61° | 91.64° | 91.59° | 91.57° | 91.59° | 91.55° |
| cmfb_margin | at least 60° | 69.04° | 69.61° | 68.26° | 68.14° | 68.72° | 67.33° |
| node_passivity | at least 1 µS | 3.576 µS | 3.609 µS | 3.541 µS | 3.564 µS | 3.594 µS | 3.532 µS |
| startup | at most 2 ms | 0.554 ms | 0.621 ms | 0.523 ms | 0.379 ms | 0.621 ms | 0.253 ms |

The stretch rows are missed in both views: the least phase is 83.11° (E1) and 83.44° (V1) at slow against 85°, and the offset sigma is 10.67 mV (E1) and 11.14 mV (V1) against 10 mV. The two views draw different mismatch samples, because their device lists differ.

The project's own rows, which answer the design reviews, are given below from the same two runs. The mismatch rows hold every one of the 30 seeds at typical.

| row | limit | E1 tt | E1 slow | E1 fast | V1 tt | V1 slow | V1 fast |
|---|---|---|---|---|---|---|---|
| ceq_dc25 | at most 10% | 0.43% | 0.19% | 1.04% | 0.43% | 0.19% | 1.04% |
| ceq_dc60 | at most 10% | 2.19% | 1.06% | 5.18% | 2.18% | 1.06% | 5.17% |
| offset_k100 | 3σ at most 25 mV | 59.5 mV (missed, out of reach) | | | 67.4 mV (missed) | | |
| corner_k50_mismatch | 750 Hz to 1250 Hz | 923.6 Hz to 1051.5 Hz | | | 926.9 Hz to 1053.1 Hz | | |
| corner_k100_mismatch | 375 Hz to 625 Hz | 443.4 Hz to 523.3 Hz | | | 454.2 Hz to 541.1 Hz | | |
| conveyor_gain | at least 0.75 | 0.826 | 0.823 | 0.827 | 0.826 | 0.823 | 0.827 |
| conveyor_rx | at most 330 kΩ | 282.0 kΩ | 298.4 kΩ | 266.9 kΩ | 282.0 kΩ | 298.5 kΩ | 266.9 kΩ |
| startup_slow_vdd | at most 2 ms | 1.475 ms | 1.613 ms | 1.528 ms | 1.469 ms | 1.614 ms | 1.522 ms |
| code_before_core | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ota2_margin | at least 60° | 95.11° | 99.89° | 88.90° | 100.1° | 105.2° | 93.98° |
| ota3_margin | at least 60° | 83.09° | 83.77° | 82.45° | 84.10° | 84.84° | 83.40° |
| vref_node | at most 0.5 | 0.186 | 0.170 | 0.207 | 0.181 | 0.164 | 0.201 |
| conveyor_margin | at least 60° | 91.27° | 91.73° | 90.89° | 90.68° | 91.17° | 90.27° |
| node_q | at most 5 | 1.54 | 1.11 | 2.35 | 1.26 | 1.28 | 1.86 |

The planted fault of run E1, a second copy of the OTA3 bias branch, doubled the corner at k = 50 and was caught by corner_k50. The power at typical is 11.151 µA from vdd and 0.27 pA from vddc, and the feedback stage draws its 10.0 µA from a supply of its own and is not counted.

Run E1 took 4 min 57 s of wall time on an 8-core machine, with 32 min 55 s of user CPU time, and run V1 took 3 min 32 s. CI on a clean clone with an empty HOME, `.ci/run`, which builds the layout and runs `make sim` and then `make test` with both sign-off configurations, took 5 min 46 s of wall time on the same machine against the specification's aim of 30 minutes, and its table of values equalled run E1's.

## 8 Stability

Each feedback amplifier's loop gain is measured at the three corners. The filter loop and the CMFB loop are broken in demkap_open, and OTA2's unity feedback at vy and OTA3's at vz are broken in multiplier_open, where a voltage and a current are injected together at the feedback gate. While those two loops are measured the terminals and vref are held at AC ground, and the vref node is judged apart by its loop gain against the bias tree. The conveyor holds no loop of its own, since nothing returns from X to B, A or H, so its X node is judged with C_L by the margin of Y_x/Y_CL. No block biases itself, since every tail and diode is fed from the PTAT reference. A one-off deck, run during the design on an intermediate version of the circuits and not kept in the project, held the reference at zero and drew 2.8 nA, 1.6 nA and 7.1 nA from vdd at tt, slow and fast, against 7 µA to 9 µA with the reference.

## 9 Offset budget and crossings

The offset budget by block is generated by `make offset-budget` (run B1 on commit 9fe4aa7, on the schematic before the core was drawn, and not run again since). It gives the conveyor's Z mirrors 7.3 mV, OTA3 6.7 mV, OTA4 4.2 mV and the transconductor 1.8 mV at k = 50, against 10.9 mV for all blocks together, and the systematic offset is 1.9 mV.

The crossings of the specification's ranges are run outside CI by `make crossings` (run C2 on commit fef857f's circuits, with the extracted core), which runs each block's shortest bench once at seven crossings beside the three corners. Every bench gave every figure at every crossing, and every row held at every crossing except ceq_k50, which the specification states at typical alone. It spans 457.0 pF to 565.4 pF over the crossings, because C_eq follows C_L and so the ±10% of cap_cmim at the wcs and bcs corners. The start-up benches run their logic outputs with a 1 µs delay and 1 µs code edges, because shorter ones made ngspice back up past the co-simulated logic at some crossings. Run C1 of the same target, on the schematic before the core was drawn, had given the same outcome.

## 10 Open items

The parts not built yet stand in signoff/pending with their reasons: the Verilog-A model, the logic bench and flow of demkap_ctrl, and two of the planted faults, the circuit fault that moves a figure of the model and the fault in demkap_ctrl. The own row offset_k100 is out of reach with this multiplier after three recorded attempts, and stays printed as unmet with its best figure.
