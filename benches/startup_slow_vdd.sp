* ----------------------------------------------------------------------------
* startup_slow_vdd.sp   start-up with the core first, 1 ms vdd ramp
* ----------------------------------------------------------------------------
* vddc is up and the reset released while vdd and the reference take 1 ms
* to rise, so the hold must wait for analog ready.
.include benches/startup_circuit.inc
.param ramp=1 t_ramp=1m t_core=0 t_core_ramp=10u t_reset=20u

* abstol far below the 25 nA bias unit. At the default 1 pA the select
* switch turn-on stopped ngspice ('timestep too small') at some corners.
.options method=gear reltol=1e-4 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
save outp outn ready
* tmax no longer than the logic's output delay
tran 1u 4m 0 1u uic
wrdata startup.dat outp outn
meas tran ready_s when v(ready)=0.6 rise=1
let ready_us = ready_s*1e6
print ready_us
.endc
.end
