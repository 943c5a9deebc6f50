* ----------------------------------------------------------------------------
* power.sp   supply power of demkap at k = 100
* ----------------------------------------------------------------------------
* Mean current of demkap's vdd and vddc pins over the last millisecond of a
* settled transient. The feedback-stage load and the sources run from
* supplies of their own and are printed apart.
.include spice/multiplier.sp
.include spice/demkap.sp
.include benches/fixture.inc
.include benches/select.inc

* filter
Xdut  vdd vddc 0 ibias inp inn outp outn k3 k2 k1 k0 pd ready demkap

* inputs at the common mode
Vsp   sp 0 {vcm}
Vsn   sn 0 {vcm}

* feedback stage on the outputs
Xload outp outn vload feedback_stage

.options method=gear reltol=1e-4
.control
save vdd#branch vddc#branch vload#branch vdd vddc
alterparam b3=1
alterparam b2=0
alterparam b1=1
alterparam b0=0
reset
tran 10u 3m
meas tran ivdd avg vdd#branch from=2m to=3m
meas tran ivddc avg vddc#branch from=2m to=3m
meas tran iload avg vload#branch from=2m to=3m
meas tran vvdd avg v(vdd) from=2m to=3m
meas tran vvddc avg v(vddc) from=2m to=3m
let power_uw = -1e6*(ivdd*vvdd + ivddc*vvddc)
let vdd_ua = -1e6*ivdd
let vddc_na = -1e9*ivddc
let load_ua = -1e6*iload
print power_uw vdd_ua vddc_na load_ua
.endc
.end
