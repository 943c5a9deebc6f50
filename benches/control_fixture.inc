* ----------------------------------------------------------------------------
* control_fixture.inc   demkap_ctrl co-simulated in Icarus
* ----------------------------------------------------------------------------
* The deck sets t_reset, defines the net vddc at {vddc}, connects k3..k0
* and ready to demkap, drives the nets acquire and pd at 1.2 V levels, and
* runs its transient with tmax 1u at most, which the logic's output delay
* below relies on. Run `make rtl` first, so that the compiled design exists
* under build/rtl/. It keeps the default acquisition of 4096 cycles.

* core clock, digital
* The clock stays in the event domain. An analog clock source put two
* breakpoints a period into the analog solver, and a 3 ms start-up run
* of the whole filter did not finish in 17 minutes.
Vctrl_osc  ctrl_osc_in 0 0.5
Actrl_osc  ctrl_osc_in ctrl_d_clk ctrl_osc
.model ctrl_osc d_osc(cntl_array=[0 1] freq_array=[10e6 10e6]
+                     duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)

* reset, 1.2 V domain
Vctrl_rst  ctrl_rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+5n} {vddc})

* analog to logic
* Threshold at half of vddc with no unknown band, so a slow ready edge
* reaches the synchroniser as a clean level rather than as x.
* pd reaches the logic through the same bridge. The code 0 that it forces
* crosses half of vddc at the pins about 1.5 us after pd, through the
* output delay and edges below.
Actrl_in   [ctrl_rst_n ready 0 0 0 0 0 acquire pd]
+          [ctrl_d_rst_n ctrl_d_ready ctrl_d_load
+           ctrl_d_code3 ctrl_d_code2 ctrl_d_code1 ctrl_d_code0
+           ctrl_d_acquire ctrl_d_pd] ctrl_adc
.model ctrl_adc adc_bridge(in_low={vddc/2} in_high={vddc/2}
+                          rise_delay=1n fall_delay=1n)

* control logic
* Inputs and outputs follow the module's port order, vectors MSB first.
* Outputs reach the analog side 1 us after the clock edge, or after the
* reset or pd edge that clears them, not 1 ns. Icarus cannot go back in
* time. With 1 ns, an output inside an accepted step made ngspice redo that
* step up to the output at first order, and where the redo failed its
* truncation check the retry lay before the Icarus time ('time reversal in
* Icarus Shim VPI', the run void). A delay of at least tmax puts each
* output after the step that made it, so no step is redone.
Actrl_logic [ctrl_d_clk ctrl_d_rst_n ctrl_d_ready ctrl_d_load
+            ctrl_d_code3 ctrl_d_code2 ctrl_d_code1 ctrl_d_code0
+            ctrl_d_acquire ctrl_d_pd]
+           [ctrl_d_k3 ctrl_d_k2 ctrl_d_k1 ctrl_d_k0 ctrl_d_clamped] ctrl_cosim
.model ctrl_cosim d_cosim(simulation="ivlng" delay=1u
+                         sim_args=["$ROOT/build/rtl/demkap_ctrl.vvp"])

* logic to analog, 1 kOhm source impedance
* Code edges of 1 us, not 2 ns. The step that reaches a code event can be
* 1 us long and the first one after it a tenth of that, so a 2 ns edge,
* the level shifter flip and the select switch fell into one step, and
* Newton failed down to the least step at every corner. The code now
* crosses the shifters' threshold about 1.5 us after the clock edge.
Actrl_out  [ctrl_d_k3 ctrl_d_k2 ctrl_d_k1 ctrl_d_k0 ctrl_d_clamped]
+          [ctrl_k3 ctrl_k2 ctrl_k1 ctrl_k0 ctrl_clamped] ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vddc} out_undef={vddc/2}
+                          t_rise=1u t_fall=1u)
Rctrl_k3   ctrl_k3 k3 1k
Rctrl_k2   ctrl_k2 k2 1k
Rctrl_k1   ctrl_k1 k1 1k
Rctrl_k0   ctrl_k0 k0 1k
