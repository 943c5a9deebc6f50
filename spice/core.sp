* ----------------------------------------------------------------------------
* core.sp   drawn core of the multiplier, conveyor to damper
* ----------------------------------------------------------------------------
* Every net between the conveyor, C_L, the CCCS and the damper lies in this
* one drawn cell. OTA3's feedback gate comes out on vz_fb, which the
* multiplier ties to vz, so that the local loop bench can break it. The
* select bits s3..s0 switch OTA4's groups and c3..c0 the C_e sections.

.subckt core vy vz vz_fb vref t1 t2 ib0 ib3 ib4 s3 s2 s1 s0 c3 c2 c1 c0
+      vdd vss

* nullor and C_L
Xcc    vy   x     vz  ib0 vdd vss cccii
Xcl    x    vss   cl

* CCCS, beta = I_B4/(2 I_B3)
Xota3  vref vz_fb vz  ib3 vdd vss ota
Xota4  vz   vref  t2  t1  ib4 s3 s2 s1 s0 vdd vss ota_dual

* vz lag-lead and output damping
Xlag   vz   c3    c2  c1  c0  vss lag_lead
Xdmp   t1   t2    vss damper
.ends core
