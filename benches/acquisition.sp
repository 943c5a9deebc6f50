* ----------------------------------------------------------------------------
* acquisition.sp   20 mV input step with an acquisition pulse at code 10
* ----------------------------------------------------------------------------
* From the operating point at code 10 a 20 mV differential step reaches the
* inputs at 0.1 ms with 1 us edges, and with it the select pins go to
* code 2, as demkap_ctrl drives them one cycle after an acquire pulse.
* Code 2 is held to the end here, so the record's end gives the value that
* acquisition settles to. demkap_ctrl returns to code 10 after 4096 cycles,
* 409.6 us, and that step is judged by the retune bench. The error is read
* at 0.5 ms, 0.4 ms after the pulse, against the mean over 1.525 ms to
* 1.6 ms. The meas lines carry these times.
.include spice/multiplier.sp
.include spice/demkap.sp
.include benches/fixture.inc

.param vstep=20m tpulse=0.1m

* filter
Xdut  vdd vddc 0 ibias inp inn outp outn k3 k2 k1 k0 pd ready demkap

* select code 10, then 2 from the pulse, 1.2 V levels
Vk3   k3s 0 pwl(0 {vddc} {tpulse} {vddc} {tpulse+1u} 0)
Vk2   k2s 0 0
Vk1   k1s 0 {vddc}
Vk0   k0s 0 0
Rk3   k3s k3 1k
Rk2   k2s k2 1k
Rk1   k1s k1 1k
Rk0   k0s k0 1k
Vpd   pd  0 0

* differential step through 50 kOhm a side
Vsp   sp 0 pwl(0 {vcm} {tpulse} {vcm} {tpulse+1u} {vcm+vstep/2})
Vsn   sn 0 pwl(0 {vcm} {tpulse} {vcm} {tpulse+1u} {vcm-vstep/2})

* feedback stage on the outputs
Xload outp outn vload feedback_stage

* abstol and chgtol far below the bias unit and the node charges, as in
* retune.sp
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18
.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 1u 1.6m 0 1u
let vod = v(outp)-v(outn)
wrdata acquisition.dat vod
meas tran vod_start avg vod from=0.08m to=0.1m
meas tran vod_at avg vod from=0.499m to=0.501m
meas tran vod_final avg vod from=1.525m to=1.6m
let acquire_error_mv = abs(vod_at - vod_final)*1e3
let acquire_step_mv = (vod_final - vod_start)*1e3
print acquire_error_mv acquire_step_mv
.endc
.end
