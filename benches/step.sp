* ----------------------------------------------------------------------------
* step.sp   20 mV differential input step at k = 100
* ----------------------------------------------------------------------------
* The step starts at 0.5 ms with 1 us edges. measure.step takes its time
* from the post line, so the two must change together.
.include spice/multiplier.sp
.include spice/demkap.sp
.include benches/fixture.inc
.include benches/select.inc

.param vstep=20m tstep=0.5m

* filter
Xdut  vdd vddc 0 ibias inp inn outp outn k3 k2 k1 k0 pd ready demkap

* differential step through 50 kOhm a side
Vsp   sp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1u} {vcm+vstep/2})
Vsn   sn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1u} {vcm-vstep/2})
* feedback stage on the outputs
Xload outp outn vload feedback_stage

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save outp outn
alterparam b3=1
alterparam b2=0
alterparam b1=1
alterparam b0=0
reset
tran 2u 4m
let vod = v(outp)-v(outn)
wrdata step.dat vod
.endc
.end
