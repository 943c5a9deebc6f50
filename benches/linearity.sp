* ----------------------------------------------------------------------------
* linearity.sp   C_eq at 5 mV and 15 mV of 1 kHz drive
* ----------------------------------------------------------------------------
* The multiplier alone at k = 50, driven through 50 kOhm a side. An AC run at
* 1 kHz first sets the source amplitude that gives the wanted terminal
* amplitude. C_eq comes from the fundamentals of the last two periods.
.include spice/multiplier.sp
.include benches/fixture.inc
.include benches/select.inc

.param amp=10m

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

* sine through 50 kOhm a side
Vsp   sp  0 dc {vcm} ac 0.5 sin({vcm} {amp/2} 1k)
Vsn   sn  0 dc {vcm} ac -0.5 sin({vcm} {-amp/2} 1k)

* feedback stage on the terminals
Xload inp inn vload feedback_stage

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save inp inn sp

* terminal over source at 1 kHz
ac lin 1 1k 1k
let g = mag(v(inp)-v(inn))
let a5 = 5m/g
let a15 = 15m/g
set amp5 = "$&a5"
set amp15 = "$&a15"

* 5 mV at the terminals
alterparam amp=$amp5
reset
tran 2u 5m 1m
let vd = v(inp)-v(inn)
let it = (v(sp)-v(inp))/50k
wrdata linearity_5mv.dat vd it

* 15 mV at the terminals
alterparam amp=$amp15
reset
tran 2u 5m 1m
let vd = v(inp)-v(inn)
let it = (v(sp)-v(inp))/50k
wrdata linearity_15mv.dat vd it
.endc
.end
