* ----------------------------------------------------------------------------
* fc.sp   filter corner at k = 20, 50 and 100
* ----------------------------------------------------------------------------
.include spice/multiplier.sp
.include spice/demkap.sp
.include benches/fixture.inc
.include benches/select.inc

* filter
Xdut  vdd vddc 0 ibias inp inn outp outn k3 k2 k1 k0 pd ready demkap

* differential input
Vsp   sp 0 dc {vcm} ac 0.5
Vsn   sn 0 dc {vcm} ac -0.5

* feedback stage on the outputs
Xload outp outn vload feedback_stage

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save outp outn sp sn

* code 2
alterparam b3=0
alterparam b2=0
alterparam b1=1
alterparam b0=0
reset
ac dec 20 1 100k
let h = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata fc_k20.dat h

* code 5
alterparam b3=0
alterparam b2=1
alterparam b1=0
alterparam b0=1
reset
ac dec 20 1 100k
let h = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata fc_k50.dat h

* code 10
alterparam b3=1
alterparam b2=0
alterparam b1=1
alterparam b0=0
reset
ac dec 20 1 100k
let h = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata fc_k100.dat h
.endc
.end
