<!-- ------------------------------------------------------------------------
     README.md   demkap tunable floating capacitance multiplier
     ------------------------------------------------------------------------ -->

# demkap

demkap is the loop filter of the DC-offset-cancellation loop behind the limiting amplifier of an optical receiver lane, on IHP SG13G2 with sg13_hv MOS at 3.0 V to 3.6 V and 0 °C to 70 °C. It is a first-order gm-C follower-integrator. Its 500 pF floating capacitor is made from one grounded 10 pF cap_cmim by a multiplier derived from a general impedance converter, so that C_eq = α·β·C_L with α = 2 and β set by a four-bit select code from k = 20 to k = 100. At k = 50 the corner is f_c = G_m/(2π·C_eq) = 1 kHz.

## 1 Block diagram

The transconductor drives the output nodes t1 and t2, which carry the multiplier. The multiplier senses t1 − t2 with its VCVS, copies it onto C_L through the conveyor, and returns the capacitor current, scaled by β, into t1 and t2.

```
 inp, inn ──► transconductor (G_m, DDA CMFB) ──► outp = t1, outn = t2 ──► feedback stage
                    ▲                                │
                    └──── outp, outn ◄───────────────┤  damper R_d + C_d across t1, t2
                                                     │
               ┌─────────────────────────────────────┴────────────┐
               │ VCVS  OTA1 ─► OTA2        α = I_B1/I_B2 = 2     │
               │ CCCII Y ◄─ vy,  X ─► C_L 10 pF,  Z ─► vz         │
               │ CCCS  OTA3 at vz ─► OTA4 ± ─► t1, t2             │
               │                           β = I_B4/(2·I_B3)      │
               └──────────────────────────────────────────────────┘
 ibias (100 nA PTAT) ─► bias tree ─► every tail
 demkap_ctrl (1.2 V core) ─► k3..k0 ─► level shifters ─► I_B4 branches
 analog_ready ─► ready ─► demkap_ctrl start-up hold
```

## 2 Results

The table below gives each row of the specification and the project's own rows from the whole sign-off run recorded in the datasheet (section 6, run S2). Every figure comes from the schematic netlist, with junction areas and estimated wire loads. No layout is extracted yet. The worst figure is the one nearest its limit over the corners that the row names, as the run's table gives it.

| row | limit | typical | worst | status |
|---|---|---|---|---|
| corner_k50 | 750 Hz to 1250 Hz | 996.9 Hz | 1109.3 Hz (fast) | met |
| tuning_ratio | at least 4.5 | 4.550 | typical only | met |
| admittance_phase | at least 80° | 84.08° | 83.35° (slow) | met |
| ceq_linearity | at most 10% | slow only | 0.012% (slow) | met |
| offset_sigma | at most 20 mV | 10.88 mV | typical only | met |
| step_settle | at most 2.5 ms | 1.224 ms | 1.348 ms (slow) | met |
| step_overshoot | at most 10% | under 0.01% | 0.0014% (slow) | met |
| power | at most 40 µW | 36.80 µW | typical only | met |
| ceq_k50 | 450 pF to 550 pF | 509.1 pF | typical only | met |
| ceq_k100 | 750 pF to 1250 pF | 1002.9 pF | 1095.1 pF (slow) | met |
| loop_margin | at least 60° | 91.58° | 91.56° (fast) | met |
| cmfb_margin | at least 60° | 68.20° | 67.39° (fast) | met |
| node_passivity | at least 1 µS | 3.567 µS | 3.535 µS (fast) | met |
| startup | at most 2 ms | 0.433 ms | 0.628 ms (slow) | met |
| model_agreement | at most 10% | not built | | open |
| logic_bench, logic_reset | 0 | not built | | open |
| flow_setup, flow_hold, flow_violations | 0 | not built | | open |
| ceq_dc25 (own) | at most 10% | 0.43% | 1.04% (fast) | met |
| ceq_dc60 (own) | at most 10% | 2.18% | 5.17% (fast) | met |
| offset_k100 (own) | 3σ at most 25 mV | 58.6 mV | typical only | out of reach |
| corner_k50_mismatch (own) | 750 Hz to 1250 Hz | 942.2 Hz to 1063.0 Hz | typical only | met |
| corner_k100_mismatch (own) | 375 Hz to 625 Hz | 477.8 Hz to 544.6 Hz | typical only | met |
| conveyor_gain (own) | at least 0.75 | 0.826 | 0.823 (slow) | met |
| conveyor_rx (own) | at most 330 kΩ | 282.0 kΩ | 298.5 kΩ (slow) | met |
| startup_slow_vdd (own) | at most 2 ms | 1.471 ms | 1.614 ms (slow) | met |
| code_before_core (own) | 0 | 0 | 0 | met |
| ota2_margin (own) | at least 60° | 99.70° | 93.43° (fast) | met |
| ota3_margin (own) | at least 60° | 84.19° | 83.51° (fast) | met |
| vref_node (own) | at most 0.5 | 0.189 | 0.209 (fast) | met |
| conveyor_margin (own) | at least 60° | 90.14° | 89.97° (fast) | met |
| node_q (own) | at most 5 | 2.09 | 2.98 (fast) | met |

The stretch rows, admittance phase of 85° and offset sigma of 10 mV, are missed at 83.35° and 10.88 mV. The own row offset_k100 is out of reach with this multiplier after three recorded attempts and stays printed as unmet. Every open row stands in signoff/pending with its reason.

## 3 Tools

The project needs these tools on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off, `signoff run signoff/demkap.toml` |
| ngspice 45 with d_cosim and ivlng | every bench, and the co-simulation of demkap_ctrl |
| Icarus Verilog 13 | demkap_ctrl for co-simulation |
| Yosys with read_slang | synthesis check of demkap_ctrl (`make rtl-synth`) |
| IHP SG13G2 kit under $PDK_ROOT | device models, Magic's device generators and the KLayout layer colours |
| Magic 8.3 | draws the core from layout/*.tcl (`make layout`) |
| Python 3 with pytest, NumPy and the KLayout module | measurement scripts, the layout's resistor layers and rule margins, and their tests |

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. The present verdict is SIGNOFF OPEN, since the rows and parts in signoff/pending are not met or not built.

## 4 Use

These two commands do all the set-up on a fresh machine with the tools above.

```
python3 -m pip install pytest numpy klayout
make
```

`make sim` is the main job. It runs the filter's benches at typical without mismatch samples and prints the corners, the tuning ratio, C_eq, the least phase, the nominal offset, the settling and the power, one `name = value` line each. `make test` is the test command that CI runs. It runs the pytest tests, then `signoff run` whole on every configuration in signoff/, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR. CI runs `make sim` once before it.

Two records run outside CI. `make offset-budget` runs the offset bench over the 30 seeds with mismatch in one block at a time and writes doc/offset_budget.md, in about 25 minutes on 8 cores. `make crossings` runs each block's shortest bench once at seven crossings of the specification's ranges and writes doc/crossings.md, in about 7 minutes.

## 5 Contents

The folders hold the parts below.

| folder | holds |
|---|---|
| spice/ | one block a file, the leaves, the drawn core, the multiplier and demkap |
| layout/ | Magic Tcl scripts of the core's blocks and its assembly, the GDS resistor step, the rule-margin script and the layout picture |
| rtl/ | demkap_ctrl, the select-code sequencer |
| benches/ | ngspice decks and their shared fixtures |
| measure/ | figure arithmetic run as bench post scripts |
| mk/ | make fragments and the scripts that they run |
| tests/ | pytest tests of measure/, layout/ and mk/ scripts, with their cases, and faults/ with the planted faults |
| signoff/ | the sign-off configurations (the filter on the extracted core, and the core alone), the locked limits, the pending list, the shared filter part, the schematic view and the crossings configuration |
| doc/ | datasheet, design review, failure notes, offset budget and crossings |
