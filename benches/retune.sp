* ----------------------------------------------------------------------------
* retune.sp   select code steps while the filter runs
* ----------------------------------------------------------------------------
* From the operating point at code 0, where every C_e section is on, as in
* demkap_ctrl's hold, the code goes to 2 and settles. Then come the steps
* 2, 5, 10, 5, 2, 10, 2, a power-down of 100 us at code 0, its hold at
* code 0, code 2 until the filter settles, and 2, 5, 10 again. Each step
* reaches the pins through 1 kOhm with 1 us edges, as demkap_ctrl's outputs
* do, and each segment lasts five time constants of its code at least.
* The steps at t1 to t6 and t10, t11 are judged, among them the first
* switch-on of every C_e section after the code-0 hold and after the
* power-down. measure.retune takes their times, and the window ends that
* keep the power-down out of the fits, from the post line, so the two must
* change together. The run stops at 11.45 ms.
.include spice/multiplier.sp
.include spice/demkap.sp
.include benches/fixture.inc

.param vdiff=0
.param t0=50u t1=0.65m t2=1.65m t3=3.25m t4=4.25m t5=4.85m t6=6.45m
.param t7=7.05m t8=7.15m t9=7.35m t10=8.85m t11=9.85m

* filter
Xdut  vdd vddc 0 ibias inp inn outp outn k3 k2 k1 k0 pd ready demkap

* select code, 1.2 V levels
Vk3   k3s 0 pwl(0 0 {t2} 0 {t2+1u} {vddc} {t3} {vddc} {t3+1u} 0 {t5} 0
+               {t5+1u} {vddc} {t6} {vddc} {t6+1u} 0 {t11} 0 {t11+1u}
+               {vddc})
Vk2   k2s 0 pwl(0 0 {t1} 0 {t1+1u} {vddc} {t2} {vddc} {t2+1u} 0 {t3} 0
+               {t3+1u} {vddc} {t4} {vddc} {t4+1u} 0 {t10} 0 {t10+1u} {vddc}
+               {t11} {vddc} {t11+1u} 0)
Vk1   k1s 0 pwl(0 0 {t0} 0 {t0+1u} {vddc} {t1} {vddc} {t1+1u} 0 {t2} 0
+               {t2+1u} {vddc} {t3} {vddc} {t3+1u} 0 {t4} 0 {t4+1u} {vddc}
+               {t7} {vddc} {t7+1u} 0 {t9} 0 {t9+1u} {vddc} {t10} {vddc}
+               {t10+1u} 0 {t11} 0 {t11+1u} {vddc})
Vk0   k0s 0 pwl(0 0 {t1} 0 {t1+1u} {vddc} {t2} {vddc} {t2+1u} 0 {t3} 0
+               {t3+1u} {vddc} {t4} {vddc} {t4+1u} 0 {t10} 0 {t10+1u} {vddc}
+               {t11} {vddc} {t11+1u} 0)
Rk3   k3s k3 1k
Rk2   k2s k2 1k
Rk1   k1s k1 1k
Rk0   k0s k0 1k

* power-down from t7 to t8
Vpd   pds 0 pwl(0 0 {t7} 0 {t7+1u} {vddc} {t8} {vddc} {t8+1u} 0)
Rpd   pds pd 1k

* differential input, held
Vsp   sp 0 {vcm+vdiff/2}
Vsn   sn 0 {vcm-vdiff/2}

* feedback stage on the outputs
Xload outp outn vload feedback_stage

* chgtol far below the default 10 fC. Node charges here are a few fC, and
* with the default the step control let a select edge through in one step
* that Newton could not close ('timestep too small').
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18
.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 1u 11.45m 0 1u
wrdata retune.dat outp outn
.endc
.end
