* ----------------------------------------------------------------------------
* admittance.sp   multiplier admittance through 50 kOhm a side
* ----------------------------------------------------------------------------
* The multiplier alone with its bias tree and level shifters. The 50 kOhm
* sources also set the terminals' DC level, 1.5 V, and the DC across them.
.include spice/multiplier.sp
.include benches/fixture.inc
.include benches/select.inc

.param vdc=0

* multiplier and its bias
Xmul  inp inn vref ib1 ib2 ib3 ib0 ib4 s3 s2 s1 s0 vdd 0 multiplier
Xbias vdd 0 ibias 0 s3 s2 s1 s0 ib_tc ib_cm ib1 ib2 ib3 ib0 ib4 ib_rdy vref bias
Xls3  k3 s3 vddc vdd 0 level_shifter
Xls2  k2 s2 vddc vdd 0 level_shifter
Xls1  k1 s1 vddc vdd 0 level_shifter
Xls0  k0 s0 vddc vdd 0 level_shifter

* unused bias outputs into their receivers' diodes
XDtc  ib_tc ib_tc 0 0 sg13_hv_nmos w=1u l=20u
XDcm  ib_cm ib_cm 0 0 sg13_hv_nmos w=1u l=20u
XDrd  ib_rdy ib_rdy 0 0 sg13_hv_nmos w=1u l=20u

* terminals driven through 50 kOhm a side
Vsp   sp  0 dc {vcm+vdc/2} ac 0.5
Vsn   sn  0 dc {vcm-vdc/2} ac -0.5

* feedback stage on the terminals
Xload inp inn vload feedback_stage

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save inp inn sp

* k = 50
alterparam b3=0
alterparam b2=1
alterparam b1=0
alterparam b0=1
reset
ac dec 20 100 10k
let vd = v(inp)-v(inn)
let it = (v(sp)-v(inp))/50k
wrdata admittance_k50.dat vd it

* k = 50, +25 mV across the terminals
alterparam vdc=25m
reset
ac dec 20 100 10k
let vd = v(inp)-v(inn)
let it = (v(sp)-v(inp))/50k
wrdata admittance_k50_dc25p.dat vd it

* k = 50, -25 mV across the terminals
alterparam vdc=-25m
reset
ac dec 20 100 10k
let vd = v(inp)-v(inn)
let it = (v(sp)-v(inp))/50k
wrdata admittance_k50_dc25n.dat vd it

* k = 50, +60 mV across the terminals
alterparam vdc=60m
reset
ac dec 20 100 10k
let vd = v(inp)-v(inn)
let it = (v(sp)-v(inp))/50k
wrdata admittance_k50_dc60p.dat vd it

* k = 50, -60 mV across the terminals
alterparam vdc=-60m
reset
ac dec 20 100 10k
let vd = v(inp)-v(inn)
let it = (v(sp)-v(inp))/50k
wrdata admittance_k50_dc60n.dat vd it

* k = 100
alterparam vdc=0
alterparam b3=1
alterparam b2=0
alterparam b1=1
alterparam b0=0
reset
ac dec 20 100 10k
let vd = v(inp)-v(inn)
let it = (v(sp)-v(inp))/50k
wrdata admittance_k100.dat vd it
.endc
.end
