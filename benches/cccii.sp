* ----------------------------------------------------------------------------
* cccii.sp   conveyor gain v_X/v_Y and X resistance
* ----------------------------------------------------------------------------
* The core at code 5, so that the conveyor sees C_L at X and OTA3, OTA4 and
* the lag-lead at Z as in the multiplier, with the outputs held at 1.5 V.
* At code 0 the open select switches leave the C_e sections and OTA4's
* sources floating, and the operating point failed at slow. Y is driven
* through 100 kOhm, about the output resistance of OTA2. The gain a_X is the
* slope of a DC sweep of Y, and r_x the real part of the X impedance at
* 100 Hz, where C_L still leaves it resistive.
.param vy=1.42

* supply and PTAT reference
Vdd   vdd 0 {vdd}
Bref  ibias 0 i={100n*(temper+273.15)/300.15}

* code 5 at vdd levels
Vs3   s3 0 0
Vs2   s2 0 {vdd}
Vs1   s1 0 0
Vs0   s0 0 {vdd}

* core, outputs held, the C_e sections on the select bits at this fixed code
Xcore y z z vref t1 t2 ib0 ib3 ib4 s3 s2 s1 s0 s3 s2 s1 s0 vdd 0 core
Vt1   t1 0 dc 1.5
Vt2   t2 0 dc 1.5

* bias tree at code 5
Xbias vdd 0 ibias 0 s3 s2 s1 s0 ib_tc ib_cm ib1 ib2 ib3 ib0 ib4 ib_rdy vref bias

* unused bias outputs into their receivers' diodes
XDtc  ib_tc  ib_tc  0 0 sg13_hv_nmos w=1u l=20u
XDcm  ib_cm  ib_cm  0 0 sg13_hv_nmos w=1u l=20u
XD1   ib1    ib1    0 0 sg13_hv_nmos w=1u l=20u
XD2   ib2    ib2    0 0 sg13_hv_nmos w=1u l=20u
XDrd  ib_rdy ib_rdy 0 0 sg13_hv_nmos w=1u l=20u

* Y through 100 kOhm, X current probe
Vy    ys 0 dc {vy}
Ry    ys y 100k
* X is reached inside the core, where its label names it
Ix    0 xcore.x dc 0 ac 0

.options method=gear reltol=1e-4
.control
save xcore.x y
dc vy 1.40 1.44 0.005
let slope = deriv(v(xcore.x))/deriv(v(y))
meas dc ax find slope at=1.42
print ax
alter @ix[acmag]=1
ac lin 1 100 100
let rx_kohm = real(v(xcore.x))/1e3
print rx_kohm
.endc
.end
