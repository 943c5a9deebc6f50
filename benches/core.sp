* ----------------------------------------------------------------------------
* core.sp   core transfer from vy to the output current, k = 50
* ----------------------------------------------------------------------------
* The drawn core alone, fed by the bias tree at code 5 with the select bits
* at vdd. Y is driven through 100 kOhm, about the output resistance of OTA2,
* and both outputs are held at 1.5 V. C_L draws a_X s C_L v_y out of X, and
* OTA4 returns beta times that as the differential output current
* (i_t2 - i_t1)/2, so c_core = beta a_X C_L. With alpha = 2 this is half of
* C_eq, 250 pF at k = 50.
.include spice/bias.sp

* supply and PTAT reference
Vdd   vdd 0 {vdd}
Bref  ibias 0 i={100n*(temper+273.15)/300.15}

* code 5 at vdd levels
Vs3   s3 0 0
Vs2   s2 0 {vdd}
Vs1   s1 0 0
Vs0   s0 0 {vdd}

* core and its bias, the C_e sections on the select bits at this fixed code
Xcore y vz vz vref t1 t2 ib0 ib3 ib4 s3 s2 s1 s0 s3 s2 s1 s0 vdd 0 core
Xbias vdd 0 ibias 0 s3 s2 s1 s0 ib_tc ib_cm ib1 ib2 ib3 ib0 ib4 ib_rdy vref bias

* unused bias outputs into their receivers' diodes
XDtc  ib_tc  ib_tc  0 0 sg13_hv_nmos w=1u l=20u
XDcm  ib_cm  ib_cm  0 0 sg13_hv_nmos w=1u l=20u
XD1   ib1    ib1    0 0 sg13_hv_nmos w=1u l=20u
XD2   ib2    ib2    0 0 sg13_hv_nmos w=1u l=20u
XDrd  ib_rdy ib_rdy 0 0 sg13_hv_nmos w=1u l=20u

* Y through 100 kOhm, outputs held
Vy    ys 0 dc 1.42 ac 1
Ry    ys y 100k
Vt1   t1 0 dc 1.5
Vt2   t2 0 dc 1.5

.options method=gear reltol=1e-4
.control
save y vt1#branch vt2#branch
ac lin 1 1k 1k
let id = (i(vt2)-i(vt1))/2
let transfer = id/v(y)
let c_core_pf = imag(transfer)/(2*pi*1e3)*1e12
let phase_deg = cph(transfer)*180/pi
print c_core_pf phase_deg
.endc
.end
