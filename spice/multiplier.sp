* ----------------------------------------------------------------------------
* multiplier.sp   floating capacitance multiplier, C_eq = a_X alpha beta C_L
* ----------------------------------------------------------------------------
* A rise of t1 over t2 raises vy and X, C_L draws I_CL from X, Z delivers
* I_CL into vz, and OTA4 draws beta I_CL out of t1 and pushes it into t2.
* A reversed sign anywhere in this chain makes a negative capacitance.

.subckt multiplier t1 t2 vref ib1 ib2 ib3 ib0 ib4 s3 s2 s1 s0 vdd vss
* local loops closed
Xopen  t1 t2 vref ib1 ib2 ib3 ib0 ib4 s3 s2 s1 s0 vdd vss vy vy vz vz
+      multiplier_open
.ends multiplier

* ----------------------------------------------------------------------------
* The multiplier with the feedback gates of OTA2 and OTA3 on ports of their
* own. The local loop bench breaks them there, and the multiplier above
* closes them with plain wires, so the two share one netlist.
.subckt multiplier_open t1 t2 vref ib1 ib2 ib3 ib0 ib4 s3 s2 s1 s0 vdd vss
+      vy vy_fb vz vz_fb

* VCVS, alpha = I_B1/I_B2
Xota1  t1   t2    vy  ib1 vdd vss ota_wide ldeg=240u
Xota2  vref vy_fb vy  ib2 vdd vss ota_wide ldeg=480u

* conveyor, C_L, CCCS, lag-lead and damper
Xcore  vy   vz    vz_fb vref t1 t2 ib0 ib3 ib4 s3 s2 s1 s0 c3 c2 c1 c0
+      vdd  vss   core

* C_e section enables
Xsec   s3   s2    s1  s0  c3  c2  c1  c0  vdd vss section_gate

* estimated wire loads
Cw_vy  vy   vss 10f
Cw_c3  c3   vss 10f
Cw_c2  c2   vss 10f
Cw_c1  c1   vss 10f
Cw_c0  c0   vss 10f
.ends multiplier_open
