* ----------------------------------------------------------------------------
* offset.sp   untrimmed differential output offset at k = 50 and 100
* ----------------------------------------------------------------------------
* Inputs tied to the common mode through 50 kOhm a side. The operating point
* is checked by a 20 ms transient that starts from it: an op that did not
* converge, or one that drifts by more than 0.2 mV and 1% of the offset,
* prints no figure.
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
save outp outn

* k = 50
alterparam b3=0
alterparam b2=1
alterparam b1=0
alterparam b0=1
reset
op
let vop = v(outp)-v(outn)
set vop_value = "$&vop"
tran 20u 20m
let vod = v(outp)-v(outn)
meas tran vend find vod at=20m
meas tran vmid find vod at=15m
let drift = abs(vend-($vop_value))+abs(vend-vmid)
if drift < 0.2m+0.01*abs(vend)
  let offset_mv = 1000*vend
  print offset_mv
else
  echo "k = 50 operating point not settled, drift $&drift V"
end

* k = 100
alterparam b3=1
alterparam b2=0
alterparam b1=1
alterparam b0=0
reset
op
let vop = v(outp)-v(outn)
set vop_value = "$&vop"
tran 20u 20m
let vod = v(outp)-v(outn)
meas tran vend find vod at=20m
meas tran vmid find vod at=15m
let drift = abs(vend-($vop_value))+abs(vend-vmid)
if drift < 0.2m+0.01*abs(vend)
  let offset_k100_mv = 1000*vend
  print offset_k100_mv
else
  echo "k = 100 operating point not settled, drift $&drift V"
end
.endc
.end
