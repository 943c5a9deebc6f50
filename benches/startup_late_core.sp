* ----------------------------------------------------------------------------
* startup_late_core.sp   start-up with vddc 1 ms after vdd
* ----------------------------------------------------------------------------
* vdd and the reference ramp in 10 us, vddc follows 1 ms later and the reset
* is released 20 us after it. The level shifters must hold code 0 meanwhile.
.include benches/startup_circuit.inc
.param ramp=1 t_ramp=10u t_core=1m t_core_ramp=10u t_reset=1.03m

* abstol far below the 25 nA bias unit. At the default 1 pA the select
* switch turn-on stopped ngspice ('timestep too small') at some corners.
.options method=gear reltol=1e-4 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
save outp outn xdut.xopen.s3 xdut.xopen.s2 xdut.xopen.s1 xdut.xopen.s0
* tmax no longer than the logic's output delay
tran 1u 4m 0 1u uic
wrdata startup.dat outp outn
* select code seen by the analog before the core is up
let scode = 8*(v(xdut.xopen.s3) gt 1.65)+4*(v(xdut.xopen.s2) gt 1.65)+2*(v(xdut.xopen.s1) gt 1.65)+(v(xdut.xopen.s0) gt 1.65)
meas tran code_before_core max scode from=0 to=1m
.endc
.end
