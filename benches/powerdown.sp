* ----------------------------------------------------------------------------
* powerdown.sp   power-down pulse while running, then the down current
* ----------------------------------------------------------------------------
* The filter starts as in startup.sp and runs at code 5 with demkap_ctrl
* co-simulated. pd is high for 100 us from 2.5 ms, then again from 5.2 ms to
* the end at 5.8 ms. measure.powerdown judges the outputs during the first
* power-down and their settling after its release, and the deck prints the
* current of demkap's vdd and vddc pins over the last 100 us of the second.
* The post line and the meas lines carry these times, so all must change
* together.
.include benches/startup_circuit.inc
.param ramp=1 t_ramp=10u t_core=0 t_core_ramp=10u t_reset=20u
.param t_pd=2.5m t_pd_length=100u t_pd2=5.2m

* abstol and chgtol far below the bias unit and the node charges, as in
* retune.sp
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18
.control
set wr_singlescale
set wr_vecnames
save outp outn ready k3 k2 k1 k0 vdd#branch vddc#branch
* tmax no longer than the logic's output delay
tran 1u 5.8m 0 1u uic
wrdata powerdown.dat outp outn
meas tran vdd_down_a avg vdd#branch from=5.7m to=5.8m
meas tran vddc_down_a avg vddc#branch from=5.7m to=5.8m
let pd_current_na = -(vdd_down_a + vddc_down_a)*1e9
print pd_current_na
meas tran ready_down_s when v(ready)=0.6 fall=1
let ready_fall_us = (ready_down_s - 2.5e-3)*1e6
print ready_fall_us
.endc
.end
