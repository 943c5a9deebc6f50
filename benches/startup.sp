* ----------------------------------------------------------------------------
* startup.sp   filter start-up with demkap_ctrl co-simulated
* ----------------------------------------------------------------------------
* vdd, vddc and the reference ramp together in 10 us and the reset is
* released at 20 us. demkap_ctrl holds code 0 until analog ready, then for
* 512 cycles, then drives its stored code 5.
.include benches/startup_circuit.inc
.param ramp=1 t_ramp=10u t_core=0 t_core_ramp=10u t_reset=20u

* abstol far below the 25 nA bias unit. At the default 1 pA the select
* switch turn-on stopped ngspice ('timestep too small') at some corners.
.options method=gear reltol=1e-4 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
save outp outn ready k3 k2 k1 k0
* tmax no longer than the logic's output delay
tran 1u 3m 0 1u uic
wrdata startup.dat outp outn
let kcode = 8*(v(k3) gt 0.6)+4*(v(k2) gt 0.6)+2*(v(k1) gt 0.6)+(v(k0) gt 0.6)
meas tran code_end find kcode at=3m
meas tran ready_s when v(ready)=0.6 rise=1
let ready_us = ready_s*1e6
print ready_us
.endc
.end
