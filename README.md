<!-- ------------------------------------------------------------------------
     README.md   demkap tunable floating capacitance multiplier
     ------------------------------------------------------------------------ -->

# demkap

demkap is the loop filter of the DC-offset-cancellation loop behind the limiting amplifier of an optical receiver lane, on IHP SG13G2 with sg13_hv MOS at 3.0 V to 3.6 V and 0 °C to 70 °C. It is a gm-C follower-integrator, first order below the multiplier's own bandwidth (datasheet, section 1). Its 500 pF floating capacitor is made from one grounded 10 pF cap_cmim by a multiplier derived from a general impedance converter, so that C_eq = α·β·C_L with α = 2 and β set by a four-bit select code from k = 20 to k = 100. At k = 50 the corner is f_c = G_m/(2π·C_eq) = 1 kHz. It retunes while it runs, acquires at code 2 on request and powers down through a pin of its own.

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
 demkap_ctrl (1.2 V core) ─► k3..k0 ─► level shifters ─► I_B4 branches, C_e sections
 pd ─► level shifter ─► every tail and branch off, outputs joined, ready low
 analog_ready ─► ready ─► demkap_ctrl start-up hold, acquisition, power-down
```

## 2 Results

The table below gives each row of the specification and the project's own rows in three views, from the three runs recorded in the datasheet (section 7). The extracted view is run E5, the sign-off itself, with the core as its extracted netlist. The schematic view is run V3, with the core as schematic. The blocks outside the core are schematic in both, with junction areas and estimated wire loads. The model view is run M2, `make model-sweeps`, the Verilog-A model with the parameters that the model bench characterised at each corner, and it answers six rows. The worst figure is the one nearest its limit over the corners that the row names, and the status is that of the sign-off run E5. The logic and flow rows run once and do not depend on the view.

| row | limit | extracted, typical | extracted, worst | schematic, typical | schematic, worst | model, typical | model, worst | status |
|---|---|---|---|---|---|---|---|---|
| corner_k50 | 750 Hz to 1250 Hz | 990.9 Hz | 1103 Hz (fast) | 999.9 Hz | 1114 Hz (fast) | 991.1 Hz | 1097.4 Hz (fast) | met |
| tuning_ratio | at least 4.5, tt | 4.544 | typical only | 4.556 | typical only | 4.578 | typical only | met |
| admittance_phase | at least 80° | 83.92° | 83.16° (slow) | 84.22° | 83.49° (slow) | 84.44° | 83.94° (slow) | met |
| ceq_linearity | at most 10%, slow | slow only | 0.01212% (slow) | slow only | 0.01187% (slow) | slow only | 0.081% (slow) | met |
| offset_sigma | σ at most 20 mV, tt | 12.77 mV | typical only | 12.49 mV | typical only |  |  | met |
| step_settle | at most 2.5 ms | 1.230 ms | 1.355 ms (slow) | 1.221 ms | 1.346 ms (slow) |  |  | met |
| step_overshoot | at most 10% | 0.0005257% | 0.001452% (slow) | 0.0005753% | 0.001356% (slow) |  |  | met |
| power | at most 40 µW, tt | 35.80 µW | typical only | 35.80 µW | typical only |  |  | met |
| ceq_k50 | 450 pF to 550 pF, tt | 513.8 pF | typical only | 510.1 pF | typical only | 513.4 pF | typical only | met |
| ceq_k100 | 750 pF to 1250 pF | 1012 pF | 1104 pF (slow) | 1005 pF | 1097 pF (slow) | 1011.8 pF | 1103.1 pF (slow) | met |
| loop_margin | at least 60° | 91.60° | 91.58° (fast) | 91.56° | 91.55° (fast) |  |  | met |
| cmfb_margin | at least 60° | 69.03° | 68.23° (fast) | 68.12° | 67.29° (fast) |  |  | met |
| node_passivity | at least 1 µS | 3.589 µS | 3.561 µS (fast) | 3.577 µS | 3.552 µS (fast) |  |  | met |
| startup | at most 2 ms | 0.9312 ms | 0.9967 ms (slow) | 0.9052 ms | 0.9920 ms (slow) |  |  | met |
| model_agreement | at most 10% | 0.01813% | 0.5147% (fast) | 0.03272% | 0.5362% (fast) |  |  | met |
| logic_bench | 0 | 0 | one run |  |  |  |  | met |
| logic_reset | 0 | 0 | one run |  |  |  |  | met |
| flow_setup | at least 0 ns | 76.33 ns | one run |  |  |  |  | met |
| flow_hold | at least 0 ns | 0.3012 ns | one run |  |  |  |  | met |
| flow_violations | 0 | 0 | one run |  |  |  |  | met |
| ceq_dc25 (own) | at most 10% | 0.4268% | 1.026% (fast) | 0.4261% | 1.024% (fast) |  |  | met |
| ceq_dc60 (own) | at most 10% | 2.158% | 5.087% (fast) | 2.156% | 5.080% (fast) |  |  | met |
| offset_k100 (own) | 3σ at most 25 mV, tt | 76.99 mV (3σ bound) | typical only | 79.02 mV (3σ bound) | typical only |  |  | out of reach |
| corner_k50_mismatch (own) | 750 Hz to 1250 Hz, tt | 876.2 Hz to 1070 Hz | typical only | 934.2 Hz to 1055 Hz | typical only |  |  | met |
| corner_k100_mismatch (own) | 375 Hz to 625 Hz, tt | 350.9 Hz to 548.4 Hz | typical only | 453.6 Hz to 535.9 Hz | typical only |  |  | out of reach |
| conveyor_gain (own) | at least 0.75 | 0.8259 | 0.8233 (slow) | 0.8259 | 0.8232 (slow) |  |  | met |
| conveyor_rx (own) | at most 330 kΩ | 282.0 kΩ | 298.4 kΩ (slow) | 282.0 kΩ | 298.5 kΩ (slow) |  |  | met |
| startup_slow_vdd (own) | at most 2 ms | 1.542 ms | 1.542 ms (tt) | 1.536 ms | 1.536 ms (tt) |  |  | met |
| code_before_core (own) | 0 | 0 | 0 (tt) | 0 | 0 (tt) |  |  | met |
| ota2_margin (own) | at least 60° | 95.17° | 88.97° (fast) | 100.2° | 94.05° (fast) |  |  | met |
| ota3_margin (own) | at least 60° | 82.83° | 82.16° (fast) | 83.86° | 83.14° (fast) |  |  | met |
| vref_node (own) | at most 0.5 | 0.1870 | 0.2081 (fast) | 0.1816 | 0.2022 (fast) |  |  | met |
| conveyor_margin (own) | at least 60° | 91.27° | 90.89° (fast) | 90.68° | 90.27° (fast) |  |  | met |
| node_q (own) | at most 5 | 1.539 | 2.344 (fast) | 1.259 | 1.847 (fast) |  |  | met |
| model_alpha (own) | 1.9 to 2.1 | 1.943 | 1.938 (fast) | 1.943 | 1.938 (fast) |  |  | met |
| retune_kick (own) | at most 5 mV | 3.695 mV | 4.505 mV (fast) | 4.169 mV | not measured, one run stopped |  |  | met |
| acquisition_error (own) | at most 0.4 mV | 0.05282 mV | 0.09532 mV (slow) | 0.05023 mV | 0.09112 mV (slow) |  |  | met |
| powerdown_current (own) | at most 100 nA | 1.316 nA | 3.180 nA (fast) | 1.308 nA | 3.425 nA (fast) |  |  | met |
| powerdown_output (own) | at most 10 mV | 4.324 mV | 5.506 mV (slow) | 4.386 mV | 5.605 mV (slow) |  |  | met |
| powerdown_release (own) | at most 2 ms | 0.7322 ms | 0.7579 ms (slow) | 0.7421 ms | 0.7724 ms (slow) |  |  | met |

The core alone is signed off by signoff/core.toml (run K2, SIGNOFF PASS). Its DRC in the kit's KLayout deck has no error, its LVS matches, and its own rows hold: core_c_k50 of 236.3 pF to 283.7 pF against 200 pF to 333 pF over the three corners, and the least margins to LU.b (4.20 µm) and to the wide-line spacings on Metal1 to Metal5 (Metal5 at 0.00 µm, the rest at 0.06 µm or more). No TopMetal2 is drawn, so its row counts the spacings under its rule.

The stretch rows, admittance phase of 85° and offset sigma of 10 mV, are missed in both transistor views. The mode rows, retune_kick, acquisition_error and the three power-down rows, are met at the three corners on the extracted core for the retune bench's steps, which start from the operating point or from a code-0 hold longer than demkap_ctrl's (datasheet, section 3.2). After a power-up from 0 V or a release from power-down, the first later step that closes the C_e sections opened by the first code fails retune_kick at slow and typical, and after a release at fast as well, since those sections keep a charge from the end of demkap_ctrl's hold. In the schematic view retune_kick read 7.00 mV at fast and one of its runs stopped at a code step. signoff/pending holds seven rows, each printed as unmet with its best figure where a run gives one: offset_k100 and corner_k100_mismatch, both out of reach after three recorded attempts, the retune kick's 2 mV design aim, its miss in the schematic view, its miss after a power-up from 0 V or a release from power-down, the level of an open OTA4 group's sources, and CI's time of 37 min 5 s against its aim of 30 minutes. The five planted faults, two in circuits, one in the layout and two in demkap_ctrl, are each caught by the sign-off.

## 3 Tools

The project needs these tools on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off, `signoff run signoff/demkap.toml` |
| ngspice 45 with d_cosim and ivlng | every bench, and the co-simulation of demkap_ctrl |
| Icarus Verilog 13 | demkap_ctrl for co-simulation, its reset test and cycle bench |
| Yosys with read_slang | synthesis check of demkap_ctrl (`make rtl-synth`) |
| IHP SG13G2 kit under $PDK_ROOT | device models, Magic's device generators and the KLayout layer colours |
| Magic 8.3 | draws the core from layout/*.tcl (`make layout`), and extracts it in signoff |
| Netgen | LVS of the drawn core in signoff |
| KLayout 0.30 | the kit's DRC deck, which signoff runs on the drawn core |
| OpenVAF | compiles the Verilog-A model (`make model`, and the model and logic benches) |
| OpenROAD with the OpenROAD flow scripts under $FLOW_HOME | the flow of demkap_ctrl (`make flow`, and the flow bench) |
| Python 3 with pytest, NumPy, Matplotlib and the KLayout module | measurement scripts, the model bench, the layout's resistor layers and rule margins, the datasheet plots, and their tests |

`make check` finds each machine tool above, the kit under $PDK_ROOT (default /opt/pdk) and the flow under $FLOW_HOME (default /opt/orfs/flow), and installs the Python packages with pip when one is missing. `make sim` and `make test` run it first.

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. The present verdict is SIGNOFF OPEN for signoff/demkap.toml, since the two rows that it fails, offset_k100 and corner_k100_mismatch, stand on signoff/pending, and SIGNOFF PASS for signoff/core.toml (run E5). `make test` stops on any exit of `signoff run` but 0, which signoff gives for PASS and OPEN, and for PARTIAL, which the target never asks for.

## 4 Use

On a fresh machine with the tools above, two commands do everything. The first runs the main job, and the second passes the tests.

```
make sim
make test
```

`make sim` checks the tools and installs the Python packages (`make check`), draws the core, and runs the filter's benches fc, admittance, offset, step and power at typical without mismatch samples in one `signoff sim` call. It prints what signoff printed, with the nominal offset among the figures, and then signoff's own table of the rows, build/sim/spec/table.md. After the table it fails if signoff sim exited with anything but 0, which it does for a row missed or not measured, or if signoff left no table. `make test` is the test command that CI runs. It checks the tools, builds the control logic, runs the pytest tests, then `signoff run` whole on every configuration in signoff/, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR. CI, `.ci/run`, runs `make sim` and then `make test`. `make` alone builds the control logic, the core's layout and the model.

`make layout` draws the core in Magic and writes build/layout/core.gds, and `make layout-png` remakes the committed picture doc/core_layout.png from it. `make logic` runs the logic bench of demkap_ctrl alone, and `make flow` its OpenROAD flow, in about 2 minutes. `make plots` remakes the datasheet's plots under doc/ from the run folders of the last `make signoff`. Four records run outside CI. The configurations of the schematic view and of the crossings sit in records/, since CI runs every configuration in signoff/ whole. `make model-sweeps` runs the model bench at the three corners and at seven temperatures and the model over codes and drive, and writes doc/model_sweeps.md, in about 13 minutes. `make schematic-view` runs `signoff run records/views/schematic.toml`, every row again with the core as schematic, for the datasheet's second view, and copies signoff's table and values to doc/views/schematic/ with the command, the commit and the verdict. `make offset-budget` runs the offset bench of that configuration over the offset rows' seeds with mismatch in one block at a time, and writes doc/offset_budget.md with signoff's own table of each entry, and the tables and values under doc/offset_budget/, in about 25 minutes on 8 cores. `make crossings` runs each block's shortest bench at the seven crossings of records/crossings/crossings.toml and at the three locked corners in one `signoff sim` call, and writes doc/crossings.md with signoff's own table, and the table and values under doc/crossings/. Each record names its command and commit.

## 5 Contents

The folders hold the parts below.

| folder | holds |
|---|---|
| spice/ | one block a file, the leaves, the drawn core, the multiplier and demkap |
| layout/ | Magic Tcl scripts of the core's blocks and its assembly, the GDS resistor step, the rule-margin script and the layout picture |
| rtl/ | demkap_ctrl, the select-code sequencer |
| tb/ | the logic bench of demkap_ctrl, its Icarus benches and its co-simulation deck |
| flow/ | the OpenROAD flow configuration, constraints and script of demkap_ctrl |
| model/ | the Verilog-A model, its characterisation bench and its long records |
| benches/ | ngspice decks and their shared fixtures |
| measure/ | figure arithmetic run as bench post scripts |
| mk/ | make fragments and the scripts that they run, the plot script among them |
| tests/ | pytest tests of measure/, layout/, mk/, tb/ and flow/ scripts, with their cases, and faults/ with the planted faults |
| signoff/ | the sign-off configurations that CI runs whole (the filter on the extracted core, and the core alone), the locked limits, the pending list, and the shared filter and control parts |
| records/ | configurations of the records run outside CI, the schematic view and the corner crossings |
| doc/ | datasheet with its plots, design review, failure notes, and the offset budget, crossings, schematic view and model records |
