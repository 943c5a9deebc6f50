* ----------------------------------------------------------------------------
* logic_cosim.sp   demkap_ctrl co-simulated around the filter model
* ----------------------------------------------------------------------------
* demkap_ctrl runs in Icarus under d_cosim and drives the select pins of the
* Verilog-A filter model, which also carry the filter's four level shifters.
* tb/logic.py compiles the logic and the model into the run folder, writes
* logic_setup.inc there with the kit's header and the level shifter's
* netlist, runs this deck there and judges the data file that it writes.
* The deck therefore runs only in such a run folder.
*
* tb/logic.py compiles the logic with an acquisition count of 100 cycles,
* 10 us, to keep the run short. The cycle bench keeps the default of 4096.
*
* C_eq is read as the current that a slow differential ramp across outp and
* outn draws. inp and inn follow the same ramp, so that the transconductor's
* signal and feedback pairs cancel to first order. The ramp spans -12 mV to
* +12 mV over the run, inside the VCVS's linear range. tb/logic.py takes
* the damper's C_d and the model's floating conductances out of the reading
* with the parameter values that this deck prints.

.include logic_setup.inc
.param t_stop=390u vd_peak=12m vin_pd=10m

* supplies, vdd and vddc from the header
Vvdd  vdd  0 {vdd}
Vvddc vddc 0 {vddc}

* ---------------------------------------------------------------- filter model
* The model's own defaults, 400 pF at k = 50. Each check compares C_eq
* with what the values in force give, which tb/logic.py reads from the
* log, so the bench needs no characterised set.
.model demkap_filter demkap_model

Ndut  inp inn outp outn k3 k2 k1 k0 pd 0 demkap_filter

* differential ramp, common mode 0 V
Voutp outp 0 pwl(0 {-vd_peak/2} {t_stop} {vd_peak/2})
Voutn outn 0 pwl(0 {vd_peak/2} {t_stop} {-vd_peak/2})
Vinp  inp_ramp 0 pwl(0 {-vd_peak/2} {t_stop} {vd_peak/2})
Vinn  inn_ramp 0 pwl(0 {vd_peak/2} {t_stop} {-vd_peak/2})

* The inputs step 10 mV off the ramp inside the long power-down only, so
* that a transconductor left on there draws 31 nA at the model's defaults.
Vinp_pd inp inp_ramp pwl(0 0 384.3u 0 384.305u {vin_pd/2} 388.7u {vin_pd/2}
+                        388.705u 0)
Vinn_pd inn inn_ramp pwl(0 0 384.3u 0 384.305u {-vin_pd/2} 388.7u {-vin_pd/2}
+                        388.705u 0)

* ---------------------------------------------------------------- clock
* Rising edges at 50 ns past each 100 ns. Every input below but the end of
* the short pd pulse changes on the whole 100 ns, half a period from a
* rising edge. The clock stays in the
* event domain. A dac_bridge copy of it for the record made ngspice stop
* with 'Timestep too small' one step past tstop at most stop times tried.
Vosc  osc_in 0 0.5
Aosc  osc_in d_clk osc
.model osc d_osc(cntl_array=[0 1] freq_array=[10e6 10e6]
+                duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)

* ---------------------------------------------------------------- stimulus
* Times in us, each edge 5 ns long at 1.2 V levels.
*   reset       low to 3, low again 215 to 217 (mid-hold) and from 380
*   ready       rises at 5, low 100 to 105, 125 to 130 (mid-hold), 190 to 192
*   k_load      one period from 62, 67, 72, 77, 82, 87, 92, 140 (in a hold),
*               200 (in a hold) and 298 (in an acquisition)
*   k_code      9, then 1 us before each load 0, 1, 11, 15, 2, 10, 7, 8, 15,
*               8
*   acquire     one period from 280, 295, 300 (restart) and 340 (in a hold)
*   pd          30 ns from 315, between two clock edges, and 384 to 389
Vrst   rst_n 0 pwl(0 0 3u 0 3.005u {vddc} 215u {vddc} 215.005u 0 217u 0
+                217.005u {vddc} 380u {vddc} 380.005u 0)
Vready ready 0 pwl(0 0 5u 0 5.005u {vddc} 100u {vddc} 100.005u 0 105u 0
+                105.005u {vddc} 125u {vddc} 125.005u 0 130u 0
+                130.005u {vddc} 190u {vddc} 190.005u 0 192u 0
+                192.005u {vddc})
Vload  load  0 pwl(0 0 62u 0 62.005u {vddc} 62.1u {vddc} 62.105u 0
+                67u 0 67.005u {vddc} 67.1u {vddc} 67.105u 0
+                72u 0 72.005u {vddc} 72.1u {vddc} 72.105u 0
+                77u 0 77.005u {vddc} 77.1u {vddc} 77.105u 0
+                82u 0 82.005u {vddc} 82.1u {vddc} 82.105u 0
+                87u 0 87.005u {vddc} 87.1u {vddc} 87.105u 0
+                92u 0 92.005u {vddc} 92.1u {vddc} 92.105u 0
+                140u 0 140.005u {vddc} 140.1u {vddc} 140.105u 0
+                200u 0 200.005u {vddc} 200.1u {vddc} 200.105u 0
+                298u 0 298.005u {vddc} 298.1u {vddc} 298.105u 0)
Vcode3 code3 0 pwl(0 {vddc} 61u {vddc} 61.005u 0 71u 0 71.005u {vddc}
+                81u {vddc} 81.005u 0 86u 0 86.005u {vddc}
+                91u {vddc} 91.005u 0 139u 0 139.005u {vddc})
Vcode2 code2 0 pwl(0 0 76u 0 76.005u {vddc} 81u {vddc} 81.005u 0
+                91u 0 91.005u {vddc} 139u {vddc} 139.005u 0
+                199u 0 199.005u {vddc} 297u {vddc} 297.005u 0)
Vcode1 code1 0 pwl(0 0 71u 0 71.005u {vddc} 139u {vddc} 139.005u 0
+                199u 0 199.005u {vddc} 297u {vddc} 297.005u 0)
Vcode0 code0 0 pwl(0 {vddc} 61u {vddc} 61.005u 0 66u 0 66.005u {vddc}
+                81u {vddc} 81.005u 0 91u 0 91.005u {vddc}
+                139u {vddc} 139.005u 0 199u 0 199.005u {vddc}
+                297u {vddc} 297.005u 0)
Vacq   acquire 0 pwl(0 0 280u 0 280.005u {vddc} 280.1u {vddc} 280.105u 0
+                295u 0 295.005u {vddc} 295.1u {vddc} 295.105u 0
+                300u 0 300.005u {vddc} 300.1u {vddc} 300.105u 0
+                340u 0 340.005u {vddc} 340.1u {vddc} 340.105u 0)
Vpd    pd 0 pwl(0 0 315u 0 315.005u {vddc} 315.03u {vddc} 315.035u 0
+                384u 0 384.005u {vddc} 389u {vddc} 389.005u 0)

* ---------------------------------------------------------------- logic
* Threshold at half of vddc with no unknown band, so that no input edge
* reaches the logic as x.
Ain   [rst_n ready load code3 code2 code1 code0 acquire pd]
+     [d_rst_n d_ready d_load d_code3 d_code2 d_code1 d_code0
+      d_acquire d_pd] logic_adc
.model logic_adc adc_bridge(in_low={vddc/2} in_high={vddc/2}
+                           rise_delay=1n fall_delay=1n)

* Ports in the module's order, vectors MSB first. Outputs reach the analog
* side 1 us after their event, no less than tmax, so that no analog step
* is redone behind the Icarus time ('time reversal in Icarus Shim VPI').
Alogic [d_clk d_rst_n d_ready d_load d_code3 d_code2 d_code1 d_code0
+       d_acquire d_pd]
+      [d_k3 d_k2 d_k1 d_k0 d_clamped] logic_cosim
.model logic_cosim d_cosim(simulation="ivlng" delay=1u
+                          sim_args=["demkap_ctrl.vvp"])

* logic to model, 1 us edges and 1 kOhm
* An unknown output sits at half of vddc, where tb/logic.py reads no bit.
Aout  [d_k3 d_k2 d_k1 d_k0 d_clamped]
+     [logic_k3 logic_k2 logic_k1 logic_k0 clamped] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high={vddc} out_undef={vddc/2}
+                           t_rise=1u t_fall=1u)
Rk3   logic_k3 k3 1k
Rk2   logic_k2 k2 1k
Rk1   logic_k1 k1 1k
Rk0   logic_k0 k0 1k

* the filter's level shifters on the same pins, 50 fF of switch gates each
Xls3  k3 s3 vddc vdd 0 level_shifter
Xls2  k2 s2 vddc vdd 0 level_shifter
Xls1  k1 s1 vddc vdd 0 level_shifter
Xls0  k0 s0 vddc vdd 0 level_shifter
Cs3   s3 0 50f
Cs2   s2 0 50f
Cs1   s1 0 50f
Cs0   s0 0 50f

.control
pre_osdi demkap.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vddc rst_n ready load code3 code2 code1 code0 acquire pd
+    k3 k2 k1 k0 clamped s3 s2 s1 s0 inp inn outp outn voutp#branch
+    voutn#branch
* stop at t_stop, tmax no longer than the logic's output delay
tran 10n 390u 0 0.25u
wrdata logic_cosim.dat vdd vddc rst_n ready load code3 code2 code1 code0
+      acquire pd k3 k2 k1 k0 clamped s3 s2 s1 s0 v(inp) v(inn) v(outp)
+      v(outn) i(voutp) i(voutn)

* parameters in force, for the expected C_eq
let model_ax     = @demkap_filter[ax]
let model_alpha  = @demkap_filter[alpha]
let model_cl     = @demkap_filter[cl]
let model_beta2  = @demkap_filter[beta2]
let model_beta5  = @demkap_filter[beta5]
let model_beta10 = @demkap_filter[beta10]
let model_cd     = @demkap_filter[cd]
let model_gm_in  = @demkap_filter[gm_in]
let model_gm_fb  = @demkap_filter[gm_fb]
let model_g_out  = @demkap_filter[g_out]
let model_g_par  = @demkap_filter[g_par]
let model_g_join = @demkap_filter[g_join]
let model_g_leak = @demkap_filter[g_leak]
print model_ax model_alpha model_cl model_beta2 model_beta5 model_beta10
print model_cd model_gm_in model_gm_fb model_g_out model_g_par
print model_g_join model_g_leak
.endc
.end
