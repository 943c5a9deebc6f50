<!-- ------------------------------------------------------------------------
     datasheet.md   demkap tunable floating capacitance multiplier
     ------------------------------------------------------------------------ -->

# demkap datasheet

## 1 Design

demkap is a gm-C follower-integrator for the DC-offset-cancellation loop of an optical receiver lane, on IHP SG13G2 with sg13_hv MOS. It is first order only well below the multiplier's own bandwidth, which the vz pole of section 9 sets. Above it C_eq gives way to the damper, and the response rises again to a resonance that the fc bench, sweeping to 100 kHz, does not reach. A weak-inversion transconductor with differential-difference-pair CMFB drives a floating capacitance C_eq across its outputs, and the outputs return to its inverting input, so f_c = G_m/(2π·C_eq). Each of its two inputs is a multi-tanh doublet, so G_m holds within a few percent over the DC offset that the outputs carry.

C_eq is made from one grounded 10 pF cap_cmim, C_L, by a multiplier derived from a general impedance converter. A VCVS of two degenerated OTAs gives α = I_B1/I_B2 = 2. A class-AB translinear CCCII with pmos followers in their own wells acts as the nullor, with C_L at X. A CCCS of OTA3 and the sliced OTA4 gives β = I_B4/(2·I_B3). The result is C_eq = a_X·α·β·C_L, where a_X is the conveyor's gain from Y to X, and β follows the select code, so k = C_eq/C_L = 10 × code.

A series R_d and C_d damper across the outputs, 50 kΩ of rppd and 8 pF of cap_cmim, keeps the real part of the output-node admittance positive up to 20 MHz. A vz lag-lead limits the phase lag of the multiplier above its slow poles, and most of its capacitor is switched by the select code, so its lag at each code's corner frequency is about the same.

The untrimmed output offset is the DC error current at vz times β/G_m. The conveyor's Z mirrors carry rhigh at their sources, which sets their matching without large gates, and the VCVS and the transconductor are linear over the offset that remains, so the corner stays in its window for every mismatch sample.

demkap retunes while it runs, acquires at a wide bandwidth on request and powers down (section 3). The select branches steer their current between OTA4 and a dump rather than open, OTA4's open groups are held by bleeds, every C_e section is on at code 0, and the select bits rise fast and fall through a 0.82 µA limiter, so that the rising bits close OTA4's groups before the falling bits open theirs and OTA4's tail never stands open during a step. A pd pin turns off every current of the filter and of its reference, forces ready low and joins the outputs.

The design comes with a Verilog-A model of the whole filter, whose parameters the model bench characterises from the blocks at each corner (section 9), and with demkap_ctrl, the SystemVerilog block in the 1.2 V core that sequences the select code and goes through the kit's OpenROAD flow (section 10).

## 2 Ports

The top cell demkap has the ports below.

| port | direction | description |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V analog supply |
| vddc | supply | 1.08 V to 1.32 V core supply, used only by the level shifters and the ready output |
| vss | ground | substrate and analog ground |
| ibias | input | PTAT reference, 100 nA at 27 °C, drawn from vdd through the bias tree into a transistor sink, and opened in power-down, its tolerance in section 6 |
| inp, inn | input | differential input, common mode 1.3 V to 1.7 V |
| outp, outn | output | filtered differential output, common mode equal to the input's |
| k3, k2, k1, k0 | input | select code in 1.2 V CMOS levels, k = 10 × code |
| pd | input | power-down in 1.2 V CMOS levels, low without vddc like the select bits |
| ready | output | high in the vddc domain once vdd and the bias current are valid |

The control block demkap_ctrl sits in the 1.2 V core and drives k3..k0. Its ports are listed below.

| port | direction | description |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, active low, sets the output code to 0 and the stored code to 5 |
| analog_ready | input | demkap's ready, synchronised in two stages |
| k_load | input | stores k_code, clamped to 2 to 10 |
| k_code[3:0] | input | requested code |
| acquire | input | synchronous pulse of at least one cycle, drives code 2 for ACQUIRE_CYCLES cycles (4096 by default, 409.6 µs), counted from its last cycle, then the stored code |
| pd | input | demkap's pd, asynchronous, sets the output code to 0 at once and holds it there, ends any acquisition and restarts the start-up sequence, keeping the stored code |
| k[3:0] | output | code to demkap, 0 during the start-up hold and in power-down |
| k_clamped | output | high when the last stored code had to be clamped |

## 3 Select code and modes

### 3.1 Select code

Codes 2 to 10 are specified. Code 0 turns the CCCS off, and demkap_ctrl drives it for 512 cycles after ready rises, so that C_L charges before the multiplier acts. Every C_e section is on at code 0. The select branches give OTA4's diode code × 25 nA, a twelfth of its tail. The table below gives the nominal values of each specified code.

| code | k | OTA4 tail | C_eq | f_c |
|---|---|---|---|---|
| 2 | 20 | 0.6 µA | 200 pF | 2.5 kHz |
| 5 | 50 | 1.5 µA | 500 pF | 1 kHz |
| 10 | 100 | 3.0 µA | 1 nF | 500 Hz |

### 3.2 Modes

The three modes below are entered in service. Their rows are own rows of the sign-off at the three corners.

| mode | entered by | what demkap does | row |
|---|---|---|---|
| retune | a new code on k3..k0 while the filter runs | C_eq follows the code, and the settled output moves with the filter's own offset, β·I_os/G_m | retune_kick |
| acquisition | a pulse on demkap_ctrl's acquire | code 2 for 4096 cycles, then the stored code in one step | acquisition_error |
| power-down | pd high | every current off, ready low at once, outputs joined, code 0 from demkap_ctrl | powerdown_current, powerdown_output, powerdown_release |

The retune bench, benches/retune.sp, starts from code 0 and steps the pins through 1 kΩ with 1 µs edges, 2, 5, 10, 5, 2, 10, 2, then powers down for 100 µs, holds code 0 and steps 2, 5, 10 again, at 0 mV and at 20 mV of differential input. These steps include the first switch-on of every C_e section after a code-0 hold that starts from the operating point, and after a power-down whose release holds code 0 for 200 µs, longer than demkap_ctrl's hold. Its figure, measure/retune.py, is the largest deviation of the differential output within 300 µs of a step from the first-order path between its settled values before and after, whose time constant is fitted to the window's tail from 50 µs on.

The acquisition bench, benches/acquisition.sp, applies a 20 mV differential step at code 10 together with the code 2 that demkap_ctrl drives after an acquire pulse, and reads the error 0.4 ms later against the value that code 2 settles to. The step back to code 10 after 409.6 µs is a 2 to 10 step of the retune bench. Without the pulse the same step settles in the step row's 1.1 ms to 1.4 ms at code 10.

The power-down bench, benches/powerdown.sp, starts the filter with demkap_ctrl co-simulated, powers it down for 100 µs at 2.5 ms, and again from 5.2 ms to its end at 5.8 ms, where the current of the vdd and vddc pins is averaged over the last 100 µs. The receiver's reference is a transistor mirror fed from the PTAT current, so the opened pin draws nothing.

The mode rows of run E5 are given below at the three corners. The retune rows take the larger figure of the two inputs, 0 mV and 20 mV.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| retune_kick, every judged step | at most 5 mV, designed to 2 mV | 3.69 mV | 4.13 mV | 4.50 mV |
| kick at the first switch-on after the hold, from the operating point at code 0, 2 to 5 and 5 to 10 | within retune_kick | 1.42 mV, 3.69 mV | 1.12 mV, 4.13 mV | 2.35 mV, 4.03 mV |
| kick at the first switch-on after a power-down whose release holds code 0 for 200 µs, longer than demkap_ctrl's hold, 2 to 5 and 5 to 10 | within retune_kick | 1.42 mV, 3.69 mV | 1.12 mV, 4.12 mV | 2.78 mV, 4.29 mV |
| common-mode excursion at a code step, printed only | none | 14.9 mV | 13.1 mV | 17.4 mV |
| acquisition_error, 0.4 ms after the pulse | at most 0.4 mV | 0.053 mV | 0.095 mV | 0.020 mV |
| powerdown_current, vdd and vddc pins | at most 100 nA | 1.32 nA | 1.15 nA | 3.18 nA |
| powerdown_output, largest differential output in power-down | at most 10 mV | 4.32 mV | 5.51 mV | 5.30 mV |
| powerdown_release, settling to 1 mV of vod and 15 mV of vcm after a 100 µs power-down at code 5 | at most 2 ms | 0.732 ms | 0.758 ms | 0.695 ms |

The retune rows hold for the bench's steps, which start from the operating point at code 0 and, after the power-down, from a hold of code 0 for 200 µs. After a power-up from 0 V or a release from power-down, vz is still away from its operating level when demkap_ctrl's hold ends, so the C_e sections that the first code opens keep a charge, and the first later step that closes them fails retune_kick at slow and typical, and after a release at fast as well. Both cases stand on signoff/pending in one row.

The release repeats the start-up hold, so it settles more slowly at higher codes.

The largest kick of each corner comes at a step to code 10 that switches on OTA4's group of eight units. At fast about a third of it came from the group switching and the rest with the tail step itself in an earlier look (failure note 'Outputs kicked at a select code step'). The 2 mV aim is not met and stands on signoff/pending.


## 4 Blocks

The circuit is built from the leaf blocks below, one hand-written SPICE subcircuit a file under spice/. The conveyor, C_L, OTA3, OTA4, the lag-lead and the damper form the subcircuit core, which is drawn as one cell (section 5). The multiplier holds OTA1, OTA2 and the core.

| block | function | bias at typical |
|---|---|---|
| transconductor | two weak-inversion multi-tanh doublets into shared pmos loads, and the switch that joins the outputs in power-down | 340 nA a tail, four tails |
| cmfb | differential-difference pairs setting the output common mode to the input's | 300 nA |
| ota_wide | OTA1 and OTA2, degenerated pairs with mirror loads | 600 nA and 300 nA |
| cccii | class-AB translinear conveyor with degenerated and bypassed Z mirrors | I_0 = 70 nA |
| cl | C_L, sixteen cap_cmim units for a common-centroid array | |
| ota | OTA3, plain weak-inversion pair | I_B3 = 24.5 nA |
| ota_dual | OTA4, fifteen unit pairs of 9.8 µm² in binary groups with two opposite outputs, a tail of twelve units, and a bleed on each group's sources | code × 300 nA, and 0.9 nA to 4.4 nA a bleed |
| lag_lead | R_e of rhigh and C_e of cap_cmim at vz, most of C_e switched by the section enables | |
| section_gate | C_e section enables, each select bit or code 0 | no static current |
| damper | rppd and cap_cmim in series across the outputs | |
| bias | PTAT mirror tree of 25 nA units, vref, the select branches steered between OTA4 and a dump, and the power-down of the reference and of the lane | 100 nA reference, 375 nA of select branches |
| level_shifter | select bit or pd from vddc to vdd, low whenever vddc is absent, fast rise and slow fall | no static current |
| analog_ready | vdd and bias-current monitor for the core, forced to not ready in power-down | 50 nA |

## 5 Core layout

The core is drawn by layout/core.tcl in Magic from the kit's device generators, one Tcl script a block, and `make layout` writes its GDS under build/. The blocks sit in one row, from left to right C_L, the conveyor, OTA3, the lag-lead, OTA4 and the damper. Their Metal3 pads face a routing channel below the row or one above it, where Metal5 trunks run along the channels and Metal4 stubs and risers join them to the pads. The picture below is made by `make layout-png`.

![core layout](core_layout.png)

Matching is drawn as follows. OTA4's fifteen unit pairs are one interdigitated row with dummies at its ends, and its pmos mirrors and nmos sinks are common-centroid rows with dummies. The conveyor's Z mirrors are common-centroid with dummies, their rhigh sources are folded halves interleaved in the same order, and the four source bypass capacitors sit in two mirrored pairs. OTA3's pair and mirror are split into two units each, common-centroid with dummies. C_L is a 4 × 4 array of 20.4 µm units. Every block is ringed by a substrate guard ring, and Magic's GDS gains the EXTBlock and nSD layers of its poly resistors in layout/resistor_layers.py.

The core alone is judged by signoff/core.toml. The table below gives run K2, `signoff run signoff/core.toml` on commit 76af34a, whose verdict was SIGNOFF PASS.

| item | result |
|---|---|
| DRC, the kit's KLayout deck with latch-up and wide-metal rules | 0 errors |
| LVS against spice/core.sp and its blocks | match |
| extraction, capacitance only | 1706 fF of wiring |
| area | 87 588 µm² (551.5 µm × 158.8 µm) |
| core_c_k50, β·a_X·C_L at 1 kHz and k = 50, 200 pF to 333 pF | 260.4 pF at tt, 283.7 pF at slow, 236.3 pF at fast |
| planted fault, OTA4's outputs crossed in the routing | caught by LVS |

LVS compares a cap_cmim's two terminals as interchangeable, so the plates of the four bypass capacitors were read from the extracted netlist, where each top plate is on its mirror source.

The project measures two of the kit's rules again on the built GDS with layout/rule_margins.py, as own rows of run K2 with a bound of at least 0. The table below gives the least margin of each. A margin of 2 µm or more prints as 2 µm. The layer numbers come from the kit's layer map. No TopMetal2 is drawn, so its row counts the spacings under the rule beside wide TopMetal2 lines, at most 0, and prints no margin.

| rule | least margin |
|---|---|
| LU.b, N+ outside a well within 20 µm of a substrate tie | 4.20 µm |
| Metal1 beside a line wider than 0.3 µm | 0.06 µm |
| Metal2 beside a line wider than 0.39 µm | 0.36 µm |
| Metal3 beside a line wider than 0.39 µm | 0.26 µm |
| Metal4 beside a line wider than 0.39 µm | 1.05 µm |
| Metal5 beside a line wider than 0.39 µm | 0.00 µm, the C_L plates at the 0.6 µm rule for lines wider than 10 µm |
| TopMetal2 beside a line wider than 5 µm | 0 spacings under the rule, no TopMetal2 is drawn |

The wiring of the nets between the blocks, from the extracted netlist of run K2, is given below against the estimates that the schematic carried before the core was drawn.

| net | drawn wiring | former estimate |
|---|---|---|
| x | 80 fF | 20 fF |
| vz | 111 fF | 10 fF |
| t1, t2 | 29 fF, 84 fF | in the 30 fF of outp and outn |
| OTA4 mirror nets d1, d2 | 106 fF, 103 fF | 8 fF |
| conveyor Z mirror nets d3, d4 | 22 fF, 13 fF | 4 fF |
| section enables c3 to c0 | 2.1 fF to 2.2 fF inside the core | 10 fF a bit from the section gates to the core, kept in the multiplier |

## 6 Conditions

The sign-off corners are given below. Mismatch runs use 30 fixed seeds at the typical corner.

| corner | process | vdd | vddc | temperature | passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 °C | typical |
| slow | ss | 3.0 V | 1.08 V | 0 °C | wcs |
| fast | ff | 3.6 V | 1.32 V | 70 °C | bcs |

The reference is a transistor mirror fed from the PTAT current, as the receiver's sink is, so that demkap's opened pin in power-down draws nothing. f_c follows ibias one to one, so the corner rows hold for the nominal reference, and its tolerance adds to their spread. The benches drive the inputs from 50 kΩ a side with 1 µs edges, and load the outputs with the feedback stage, an hv nmos pair of W = 20 µm and L = 1 µm with a 10 µA tail, on a supply of its own.

## 7 Results

Every figure in this section comes from one of three runs. Run E5 is `signoff run signoff/demkap.toml` as `.ci/run` runs it on a clean clone of commit 2d330a4, the sign-off itself, with the core as its extracted netlist and every other block as schematic, and its verdict was SIGNOFF OPEN. Run V3 is `make schematic-view` on the same commit, with the core as schematic, and its verdict was SIGNOFF FAIL, because that configuration does not read signoff/pending. The rows that it failed are those on the pending list. Run M2 is `make model-sweeps` on the same commit, which runs the Verilog-A model with the parameters that the model bench characterised at each corner (section 9). The schematics carry junction areas, the blocks outside the core carry estimated wire loads, and the core's schematic carries none, since LVS refuses them in a drawn cell. signoff marks E5's rows as met on the schematic because the blocks outside the core stay schematic, and its notes list those blocks, which never include the core.

Run E4, the same command on a clean clone of commit 76af34a, failed code_before_core with 15 at the three corners, since its level shifters let every select bit rise during the vdd ramp (failure note 'Select bits high at power-up without vddc'). Commit 2d330a4 changes no circuit but the level shifters, and every mismatch figure of E5 equals E4's.

The runs that this datasheet, the design review and the failure notes cite are listed below. Their figures before run E5 are those of the earlier designs and stay as they were recorded.

| run | command | commit | verdict |
|---|---|---|---|
| E3 | `signoff run signoff/demkap.toml`, core extracted | f0bd7c6 | SIGNOFF OPEN |
| E4 | `signoff run signoff/demkap.toml` on a clean clone, core extracted | 76af34a | SIGNOFF FAIL, code_before_core |
| E5 | `.ci/run` on a clean clone with an empty HOME, core extracted | 2d330a4 | SIGNOFF OPEN |
| V2 | `make schematic-view` | 4b59dd4 | SIGNOFF FAIL, reads no pending |
| V3 | `make schematic-view` | 2d330a4 | SIGNOFF FAIL, reads no pending, and retune_kick not measured |
| M1 | `make model-sweeps` | 2d43d17 | no verdict, a record |
| M2 | `make model-sweeps MODEL_RUN=M2` | 2d330a4 | no verdict, a record |
| K1 | `signoff run signoff/core.toml` | fef857f | SIGNOFF PASS |
| K2 | `signoff run signoff/core.toml` on a clean clone | 76af34a | SIGNOFF PASS |
| B1 | `make offset-budget` | 9fe4aa7 | no verdict, a record |
| C1 | `make crossings`, core schematic | recorded in 7821538 | no verdict, a record |
| C2 | `make crossings`, core extracted | fef857f's circuits, recorded in cec16e3 | no verdict, a record |

The table below gives every row of the specification and every own row in each view. The typical column is the tt figure. The min and max columns give the least and the greatest figure over the corners that the row names, with the corner, and over the 30 seeds for the mismatch rows. The logic and flow rows run once and do not depend on the view, so they are given for E5 alone. The model answers six rows, and the others are not modelled. The mode rows are given in section 3.2. The startup row counts from the start of the supply ramp until vod stays within 1 mV and vcm within 15 mV of their final values, the band of powerdown_release.

| row | limit | run | min | typical | max |
|---|---|---|---|---|---|
| corner_k50 | 750 Hz to 1250 Hz | E5 | 899.3 Hz (slow) | 990.9 Hz | 1103 Hz (fast) |
| corner_k50 | 750 Hz to 1250 Hz | V3 | 906.1 Hz (slow) | 999.9 Hz | 1114 Hz (fast) |
| corner_k50 | 750 Hz to 1250 Hz | M2 | 902.0 Hz (slow) | 991.1 Hz | 1097.4 Hz (fast) |
| tuning_ratio | at least 4.5, tt | E5 |  | 4.544 |  |
| tuning_ratio | at least 4.5, tt | V3 |  | 4.556 |  |
| tuning_ratio | at least 4.5, tt | M2 |  | 4.578 |  |
| admittance_phase | at least 80° | E5 | 83.16° (slow) | 83.92° | 84.64° (fast) |
| admittance_phase | at least 80° | V3 | 83.49° (slow) | 84.22° | 84.90° (fast) |
| admittance_phase | at least 80° | M2 | 83.94° (slow) | 84.44° | 84.92° (fast) |
| ceq_linearity | at most 10%, slow | E5 | 0.01212% (slow) |  | 0.01212% (slow) |
| ceq_linearity | at most 10%, slow | V3 | 0.01187% (slow) |  | 0.01187% (slow) |
| ceq_linearity | at most 10%, slow | M2 | 0.081% (slow) |  | 0.081% (slow) |
| offset_sigma | σ at most 20 mV, tt | E5 |  | 12.77 mV |  |
| offset_sigma | σ at most 20 mV, tt | V3 |  | 12.49 mV |  |
| step_settle | at most 2.5 ms | E5 | 1.114 ms (fast) | 1.230 ms | 1.355 ms (slow) |
| step_settle | at most 2.5 ms | V3 | 1.105 ms (fast) | 1.221 ms | 1.346 ms (slow) |
| step_overshoot | at most 10% | E5 | 0.0004149% (fast) | 0.0005257% | 0.001452% (slow) |
| step_overshoot | at most 10% | V3 | 0.0002388% (fast) | 0.0005753% | 0.001356% (slow) |
| power | at most 40 µW, tt | E5 |  | 35.80 µW |  |
| power | at most 40 µW, tt | V3 |  | 35.80 µW |  |
| ceq_k50 | 450 pF to 550 pF, tt | E5 |  | 513.8 pF |  |
| ceq_k50 | 450 pF to 550 pF, tt | V3 |  | 510.1 pF |  |
| ceq_k50 | 450 pF to 550 pF, tt | M2 |  | 513.4 pF |  |
| ceq_k100 | 750 pF to 1250 pF | E5 | 916.6 pF (fast) | 1012 pF | 1104 pF (slow) |
| ceq_k100 | 750 pF to 1250 pF | V3 | 909.3 pF (fast) | 1005 pF | 1097 pF (slow) |
| ceq_k100 | 750 pF to 1250 pF | M2 | 916.7 pF (fast) | 1011.8 pF | 1103.1 pF (slow) |
| loop_margin | at least 60° | E5 | 91.58° (fast) | 91.60° | 91.63° (slow) |
| loop_margin | at least 60° | V3 | 91.55° (fast) | 91.56° | 91.59° (slow) |
| cmfb_margin | at least 60° | E5 | 68.23° (fast) | 69.03° | 69.61° (slow) |
| cmfb_margin | at least 60° | V3 | 67.29° (fast) | 68.12° | 68.71° (slow) |
| node_passivity | at least 1 µS | E5 | 3.561 µS (fast) | 3.589 µS | 3.618 µS (slow) |
| node_passivity | at least 1 µS | V3 | 3.552 µS (fast) | 3.577 µS | 3.604 µS (slow) |
| startup | at most 2 ms | E5 | 0.8642 ms (fast) | 0.9312 ms | 0.9967 ms (slow) |
| startup | at most 2 ms | V3 | 0.8383 ms (fast) | 0.9052 ms | 0.9920 ms (slow) |
| model_agreement | at most 10% | E5 | 0.01813% (tt) | 0.01813% | 0.5147% (fast) |
| model_agreement | at most 10% | V3 | 0.03272% (tt) | 0.03272% | 0.5362% (fast) |
| logic_bench | 0 | E5 |  | 0 |  |
| logic_reset | 0 | E5 |  | 0 |  |
| flow_setup | at least 0 ns | E5 |  | 76.33 ns |  |
| flow_hold | at least 0 ns | E5 |  | 0.3012 ns |  |
| flow_violations | 0 | E5 |  | 0 |  |
| ceq_dc25 | at most 10% | E5 | 0.1903% (slow) | 0.4268% | 1.026% (fast) |
| ceq_dc25 | at most 10% | V3 | 0.1898% (slow) | 0.4261% | 1.024% (fast) |
| ceq_dc60 | at most 10% | E5 | 1.051% (slow) | 2.158% | 5.087% (fast) |
| ceq_dc60 | at most 10% | V3 | 1.049% (slow) | 2.156% | 5.080% (fast) |
| offset_k100 | 3σ at most 25 mV, tt | E5 |  | 76.99 mV (3σ bound) |  |
| offset_k100 | 3σ at most 25 mV, tt | V3 |  | 79.02 mV (3σ bound) |  |
| corner_k50_mismatch | 750 Hz to 1250 Hz, tt | E5 | 876.2 Hz |  | 1070 Hz |
| corner_k50_mismatch | 750 Hz to 1250 Hz, tt | V3 | 934.2 Hz |  | 1055 Hz |
| corner_k100_mismatch | 375 Hz to 625 Hz, tt | E5 | 350.9 Hz |  | 548.4 Hz |
| corner_k100_mismatch | 375 Hz to 625 Hz, tt | V3 | 453.6 Hz |  | 535.9 Hz |
| conveyor_gain | at least 0.75 | E5 | 0.8233 (slow) | 0.8259 | 0.8270 (fast) |
| conveyor_gain | at least 0.75 | V3 | 0.8232 (slow) | 0.8259 | 0.8269 (fast) |
| conveyor_rx | at most 330 kΩ | E5 | 266.9 kΩ (fast) | 282.0 kΩ | 298.4 kΩ (slow) |
| conveyor_rx | at most 330 kΩ | V3 | 267.0 kΩ (fast) | 282.0 kΩ | 298.5 kΩ (slow) |
| startup_slow_vdd | at most 2 ms | E5 | 1.040 ms (slow) | 1.542 ms | 1.542 ms (tt) |
| startup_slow_vdd | at most 2 ms | V3 | 1.050 ms (slow) | 1.536 ms | 1.536 ms (tt) |
| code_before_core | 0 | E5 | 0 (tt) | 0 | 0 (tt) |
| code_before_core | 0 | V3 | 0 (tt) | 0 | 0 (tt) |
| ota2_margin | at least 60° | E5 | 88.97° (fast) | 95.17° | 99.93° (slow) |
| ota2_margin | at least 60° | V3 | 94.05° (fast) | 100.2° | 105.2° (slow) |
| ota3_margin | at least 60° | E5 | 82.16° (fast) | 82.83° | 83.54° (slow) |
| ota3_margin | at least 60° | V3 | 83.14° (fast) | 83.86° | 84.61° (slow) |
| vref_node | at most 0.5 | E5 | 0.1697 (slow) | 0.1870 | 0.2081 (fast) |
| vref_node | at most 0.5 | V3 | 0.1647 (slow) | 0.1816 | 0.2022 (fast) |
| conveyor_margin | at least 60° | E5 | 90.89° (fast) | 91.27° | 91.73° (slow) |
| conveyor_margin | at least 60° | V3 | 90.27° (fast) | 90.68° | 91.17° (slow) |
| node_q | at most 5 | E5 | 1.115 (slow) | 1.539 | 2.344 (fast) |
| node_q | at most 5 | V3 | 1.259 (tt) | 1.259 | 1.847 (fast) |
| model_alpha | 1.9 to 2.1 | E5 | 1.938 (fast) | 1.943 | 1.943 (slow) |
| model_alpha | 1.9 to 2.1 | V3 | 1.938 (fast) | 1.943 | 1.943 (slow) |

Every row except offset_k100 and corner_k100_mismatch is met in E5, and both stand on signoff/pending (section 13). In V3 every row is met except offset_k100 and retune_kick, which gave no figure because its run at tt with 20 mV of input stopped at a code step, and which read 7.00 mV at fast (failure note 'Outputs kicked at a select code step', section 5). That miss of the schematic view stands on signoff/pending too. doc/views/schematic/ holds V3's table and values as signoff wrote them. Its run.txt notes changes not yet committed, which were the four plots that `make plots` had rewritten in that clone, and no source. The stretch rows are missed in both views: the least phase is 83.16° (E5) and 83.49° (V3) at slow against 85°, and the offset sigma is 12.77 mV (E5) and 12.49 mV (V3) against 10 mV. The two views draw different mismatch samples, because their device lists differ. The tuning ratio meets its row with a thin margin, 4.544 against 4.5 in E5.

The five planted faults of run E5 were each caught by the row that they name. A second copy of the OTA3 bias branch took the corner at k = 50 to 1709.6 Hz to 2107.3 Hz and failed corner_k50. OTA2 left without its ldeg override failed ceq_k50 with 311.2 pF, and as a second entry the model's α in model_alpha, which read 1.127 to 1.227 over the corners. The clamp's upper bound set to 11 in demkap_ctrl failed logic_bench with 4 failed checks, and an acquisition that ends one cycle early failed it with 8. The fault in the layout, OTA4's outputs crossed, is caught by LVS in signoff/core.toml (section 5). The power at typical is 35.80 µW, 10.849 µA from vdd and 0.29 pA from vddc, and the feedback stage draws its 10.0 µA from a supply of its own and is not counted.

CI on a clean clone of commit 2d330a4 with an empty HOME, `.ci/run`, which builds the logic, the layout and the model and runs `make sim` and then `make test` with both sign-off configurations, took 37 min 5 s of wall time on an 8-core machine, against the specification's aim of 30 minutes. Run E5 is its sign-off of signoff/demkap.toml, whose rows took 29 min 32 s and whose faults 5 min 5 s. The offset and fc benches took 2.2 of its 3.7 hours of ngspice runs, one thread a run, since the operating point of each mismatch sample now needs ngspice's dynamic gmin stepping, about 35 s a point in a one-off deck of sample 2 at code 10, not kept. The aim stands on signoff/pending. The same CI ran signoff/core.toml to SIGNOFF PASS with the figures of run K2 (section 5).

## 8 Curves

The plots below are generated by mk/plots.py through `make plots` from the run folders of run E5, with Matplotlib. The model's curves come from running the model again with the parameter cards that E5's model bench wrote at each corner.

The corner against the select code at the three corners is shown below. The lines are the model, and the points are the transistor filter of the fc bench at codes 2, 5 and 10.

![corner against code](fc_code.png)

The multiplier's admittance at tt is shown below at k = 50 and k = 100, from the admittance bench for the transistors and from the model driven at its terminals with the transconductor off. The shaded band, 300 Hz to 3 kHz, is where admittance_phase applies, and the grey line is its 80° limit.

![admittance](admittance.png)

The differential output after the 20 mV input step at k = 100 is shown below at the three corners, each from its nominal output offset.

![step response](step.png)

The output offset at tt over the 30 mismatch seeds is shown below at k = 50 and k = 100.

![offset over the seeds](offset.png)

## 9 Model

model/demkap.va is a Verilog-A model of the whole filter, module demkap_model with the ports inp, inn, outp, outn, k3 to k0, pd and vss, compiled by OpenVAF with `make model`. It is continuous-time only, since OpenVAF compiles cross, timer, transition, idtmod and absdelay into wrong results, so it decodes the select pins and pd with a smooth threshold. With pd high every current into the outputs is off, the outputs are joined by g_join, 10 µS for the transconductor's join switch, and each leaks to vss through g_leak, 1 nS, so that no node floats. Both are left at their defaults and not characterised. Voltages inside the multiplier are deviations from vref. Its equations follow the blocks as the table below gives them.

| block | model | parameters |
|---|---|---|
| transconductor | i = G_s·V_s·tanh(v_in/V_s) − G_f·V_f·tanh(v_out/V_f) into outp and out of outn, and an output conductance | gm_in, vl_in, gm_fb, vl_fb, g_out |
| output common mode | a conductance that pulls the outputs' common mode to the inputs' | g_cm |
| VCVS | v_y = V_2·atanh(α·(V_1/V_2)·tanh(v_t/V_1)), OTA2 inverting OTA1's tanh | alpha, vl1, vl2 |
| conveyor and C_L | X follows a_X·v_y through r_x onto C_L, so i_CL = (a_X·v_y − v_x)/r_x | ax, rx, cl |
| Z output | i_CL and the Z offset current into vz | i_zos |
| vz node | OTA3 as I_3·tanh(v_z/V_3) with I_3 = V_3/r_z, and a series R_e and C_e that give the characterised pole and zero at the code | rz, vl3, fp and fz at codes 2, 5 and 10 |
| CCCS | β·I_3·tanh(v_z/V_3) drawn out of outp into outn | beta at codes 2, 5 and 10 |
| output network | the multiplier's leakage across the outputs, and the damper's R_d in series with C_d | g_par, rd, cd |

β, the pole and the zero follow the code by linear interpolation between the characterised codes, and β is zero at code 0.

The model bench, model/characterise.py, is the command bench model of the sign-off. At each corner it simulates the blocks from the sign-off netlist through the corner's header, each at its real bias from the bias tree. The transconductor's pairs are swept with the outputs held. OTA1, OTA2 and OTA3 are swept alone for their linear ranges, and the VCVS closed for α. The core is run with vy driven and vz held for a_X, r_x, C_L, the leakage and the damper, and with a current injected at vz at codes 2, 5 and 10 for r_z, the pole and zero and β. It then runs the transistor filter and the model in the fc bench's fixture at k = 50 and prints the difference of their corners as model.fc_error_pct, beside every parameter. It shares no result with another bench and writes no cache. The table below gives the parameters of run E5, characterised with the core as its extracted netlist and every other block as schematic.

| parameter | tt | slow | fast |
|---|---|---|---|
| G_s and G_f | 3.292 µS | 3.265 µS | 3.313 µS |
| V_s and V_f | 102.2 mV | 93.5 mV | 116.5 mV |
| transconductor output conductance | 8.37 nS | 8.27 nS | 8.56 nS |
| α | 1.943 | 1.943 | 1.938 |
| V_1, V_2 | 358.8 mV, 357.0 mV | 414.8 mV, 412.5 mV | 303.5 mV, 301.4 mV |
| a_X | 0.8256 | 0.8228 | 0.8272 |
| r_x | 282.4 kΩ | 297.0 kΩ | 268.4 kΩ |
| C_L | 10.09 pF | 11.09 pF | 9.11 pF |
| Z offset current at vz | −204 pA | −133 pA | −530 pA |
| r_z, V_3 | 2.680 MΩ, 67.1 mV | 2.699 MΩ, 61.3 mV | 2.661 MΩ, 76.5 mV |
| β at codes 2, 5 and 10 | 12.56, 31.25, 62.08 | 12.51, 31.12, 61.83 | 12.63, 31.41, 62.36 |
| vz pole at codes 2, 5 and 10 | 83.2, 66.9, 51.1 kHz | 81.4, 65.7, 50.2 kHz | 85.9, 68.8, 52.4 kHz |
| vz zero at codes 2, 5 and 10 | 6.81, 3.73, 2.07 MHz | 5.05, 2.90, 1.63 MHz | 11.0, 5.56, 2.98 MHz |
| multiplier leakage | 5.67 nS | 5.69 nS | 5.65 nS |
| R_d, C_d | 48.7 kΩ, 7.84 pF | 53.4 kΩ, 8.52 pF | 44.1 kΩ, 7.13 pF |
| corner at k = 50, transistors | 990.9 Hz | 899.3 Hz | 1103.1 Hz |
| corner at k = 50, model | 991.1 Hz | 902.0 Hz | 1097.4 Hz |
| model_agreement, at most 10% | 0.018% | 0.30% | 0.51% |

The model leaves out what does not move the corner. Its vz node is one pole and one zero, while OTA3's output roll-off and OTA4's gate capacitance shape the transistors' vz impedance above the pole, so the fitted zeros move with the fit band and sit above the R_e·C_e of the lag-lead, 2.07 MHz against about 0.85 MHz at code 10 and tt, while the poles hold. β is real in the model. The transconductor's multi-tanh doublets are modelled as one tanh each, and the VCVS's own offset is left out. The VCVS is modelled as OTA2 inverting OTA1's tanh, which curves more than the degenerated pairs, so the model's C_eq moves more with drive than the transistors' does, 0.081% (run M2, model) against 0.012% (run E5, extracted core) from 5 mV to 15 mV at slow. The parts left out were found while the bench was built, from its fits and from one-off comparisons with the transistors that are not kept in the project.

Records too long for CI run on the model. `make model-sweeps` writes doc/model_sweeps.md, run M2, with the model's rows at the three corners, the model and the transistors at k = 50 from 0 °C to 70 °C at typical, the model's corner at every code from 2 to 10 over that range, and its C_eq at k = 50 against a 1 kHz drive from 1 mV to 50 mV. Over temperature the difference between model and transistors stays at 0.06% or less, the corner at code 5 moves 0.5% from 0 °C to 70 °C, and C_eq rises 1.4% from 1 mV to 50 mV of drive.

## 10 Control logic

demkap_ctrl, rtl/demkap_ctrl.sv, passes analog_ready through a two-stage synchroniser, holds code 0 for 512 cycles of synchronised ready, and then drives the stored code. k_load stores k_code clamped to 2 to 10 and sets k_clamped when it clamps, and a load during the hold is applied at its end. An acquire pulse drives code 2 for ACQUIRE_CYCLES cycles from its last cycle and then the stored code, and a load meanwhile is stored and applied at its end. A fall of synchronised ready returns the code to 0 and restarts the hold. pd clears the sequence asynchronously, so a pulse shorter than a clock period is not lost, and keeps the stored code. The command bench logic, tb/logic.py, builds the logic, its two Icarus benches and the model from the sources, and runs three parts.

1. The reset test, tb/demkap_ctrl_reset_tb.sv, holds reset from time 0 with every input unknown and samples k and k_clamped 1160 times through reset, release, a whole hold with loads and a second reset between clock edges. Any x or z bit counts in logic.unknown_outputs.
2. The cycle bench, tb/demkap_ctrl_tb.sv, checks the hold at exactly 514 clock edges, the clamp of all 16 codes, ready falling mid-hold, a load during the hold, a reset mid-hold, and that reset clears k without a clock edge. For the modes it checks code 2 for exactly 4096 edges after an acquire pulse and after one held three cycles, a second pulse that restarts the count, a load during acquisition, a pulse during the hold that starts acquisition at its end, a pulse dropped while ready is low, a fall of ready during acquisition, and pd as a pulse shorter than a clock period, during acquisition, during the hold and held.
3. The co-simulation, tb/logic_cosim.sp, runs demkap_ctrl in Icarus under d_cosim around the Verilog-A model through OpenVAF, with the four level shifters from the sign-off netlist on the select pins, for 390 µs. ACQUIRE_CYCLES is set to 100 there, which keeps the run short. C_eq is read from the model's terminals as the current that a slow differential ramp draws, with the inputs on the same ramp so that the transconductor cancels. Each check compares the code at the pins, the shifted code and C_eq with the model's own a_X·α·β·C_L at that code.

The checks of the co-simulation are listed below. In run E5 each passed, and logic.failures and logic.unknown_outputs were 0.

| check | what it shows |
|---|---|
| reset_state, reset_at_once | code 0 and C_eq near zero in reset, and at once when reset falls between clock edges |
| hold_length | code 0 until 51.2 µs after the synchronised rise of ready, then code 5 and C_eq at k = 50, the edge within 20 ns |
| clamp_low_code0, clamp_low_code1 | k_code 0 and 1 load code 2 with k_clamped high |
| clamp_high_code11, clamp_high_code15 | k_code 11 and 15 load code 10 with k_clamped high |
| no_clamp_code2, no_clamp_code10 | codes 2 and 10 load as they are with k_clamped low |
| load_after_hold | a load after the hold reaches the pins, and C_eq follows |
| ready_fall, ready_fall_mid_hold | a fall of ready drives code 0 once it has passed the synchroniser, and a fall mid-hold starts the hold again from the next rise |
| load_during_hold | a load during the hold is applied at its end |
| reset_mid_hold | a reset mid-hold drives code 0, restores the stored code 5, and the hold starts again after release |
| acquisition | an acquire pulse drives code 2 for 100 cycles, then the stored code |
| acquire_load_restart | a load and a second pulse during acquisition, so code 2 lasts 100 cycles from the second pulse and the loaded code follows |
| pd_short_pulse | a pd pulse of 30 ns between two clock edges drives code 0 and restarts the hold |
| acquire_in_hold | a pulse during that hold starts acquisition at its end |
| model_power_down | inside a 5 µs pd pulse the inputs step 10 mV off the output ramp, which would draw 31 nA from a transconductor left on, and the model's terminal current reads as no C_eq, with the code at 0 |

The command bench flow, flow/run_flow.py, runs the kit's stock OpenROAD flow on demkap_ctrl from synthesis through finish with flow/config.mk and flow/constraint.sdc, then times the routed block at the kit's slow and fast Liberty corners with find_timing_paths. The SDC sets a 100 ns clock, port delays of at most 20% of the period, 5% early and late derates, and a load on each output of one level shifter input, 22.0 fF, which the script takes from the level shifter's gates in the sign-off netlist. The flow repairs hold to 0.3 ns. The table below gives run E5.

| figure | slow, 1.08 V, 125 °C | fast, 1.32 V, −40 °C | row |
|---|---|---|---|
| worst setup slack, recovery included | 76.33 ns | 78.46 ns | flow_setup, at least 0 |
| worst hold slack, removal included | 0.724 ns | 0.301 ns | flow_hold, at least 0 |
| violations after detailed routing | 0 | | flow_violations, 0 |

In run E5 the routed block holds 293 cells besides fill, 35 of them flip-flops and 93 timing-repair buffers, 68 of those inserted for hold, in 4643 µm² of cells on a die of 22 466 µm². The acquisition counter and its request flag account for 14 of the flip-flops.

## 11 Stability

Each feedback amplifier's loop gain is measured at the three corners. The filter loop and the CMFB loop are broken in demkap_open, and OTA2's unity feedback at vy and OTA3's at vz are broken in multiplier_open, where a voltage and a current are injected together at the feedback gate. While those two loops are measured the terminals and vref are held at AC ground, and the vref node is judged apart by its loop gain against the bias tree. The conveyor holds no loop of its own, since nothing returns from X to B, A or H, so its X node is judged with C_L by the margin of Y_x/Y_CL. No block biases itself, since every tail and diode is fed from the PTAT reference. A one-off deck, run during the design on an intermediate version of the circuits and not kept in the project, held the reference at zero and drew 2.8 nA, 1.6 nA and 7.1 nA from vdd at tt, slow and fast, against 7 µA to 9 µA with the reference.

## 12 Offset budget and crossings

The offset budget by block is generated by `make offset-budget` (run B1 on commit 9fe4aa7, on the schematic before the core was drawn, and not run again since, so it predates the modes' devices). It gives the conveyor's Z mirrors 7.3 mV, OTA3 6.7 mV, OTA4 4.2 mV and the transconductor 1.8 mV at k = 50, against 10.9 mV for all blocks together, and the systematic offset is 1.9 mV.

The crossings of the specification's ranges are run outside CI by `make crossings` (run C2 on commit fef857f's circuits, with the extracted core, and not run again on the modes' circuits), which runs each block's shortest bench once at seven crossings beside the three corners. Every bench gave every figure at every crossing, and every row held at every crossing except ceq_k50, which the specification states at typical alone. It spans 457.0 pF to 565.4 pF over the crossings, because C_eq follows C_L and so the ±10% of cap_cmim at the wcs and bcs corners. The start-up benches run their logic outputs with a 1 µs delay and 1 µs code edges, because shorter ones made ngspice back up past the co-simulated logic at some crossings. Run C1 of the same target, on the schematic before the core was drawn, had given the same outcome.

## 13 Open items

signoff/pending holds seven rows, each printed by CI as unmet with its best figure where a run gives one. The table below lists them.

| row | figure | status |
|---|---|---|
| offset_k100 | 3σ of 77.0 mV against 25 mV (runs E4 and E5) | out of reach with this multiplier after three recorded attempts (doc/failures/offset_k100) |
| corner_k100_mismatch | 350.9 Hz against 375 Hz at tt sample 2 (run E5) | follows that sample's 67.9 mV of offset at k = 100, three recorded attempts on the transconductor (doc/failures/corner_k100_sample.md) |
| retune_kick_aim | 3.69 mV to 4.50 mV against the 2 mV design aim (run E5), the row's 5 mV met | three recorded attempts (doc/failures/retune_kick.md) |
| ota4_open_source_level | an open group's sources 0.16 V to 0.19 V above their on-level against a few tens of millivolts | a bleed of a few nanoamperes cannot hold them closer, since the pair's current falls tenfold every 85 mV (doc/design_review.rst, N8) |
| ci_time | 37 min 5 s against the aim of 30 minutes (run E5) | the operating points of the mismatch samples, no attempt recorded yet (section 7) |
| retune_kick_schematic_view | 7.00 mV at fast against 5 mV, and one run stopped (run V3) | the extracted core meets the row, no attempt on the schematic view recorded yet (section 7) |
| retune_kick_after_powerup | fails at slow and typical after a power-up from 0 V or a release from power-down, and at fast after a release, no project run gives its figure yet | the C_e sections that the first code opens keep a charge (section 3.2), no attempt recorded yet |
