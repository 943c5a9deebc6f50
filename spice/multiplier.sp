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

* nullor and C_L
Xcc    vy   x   vz  ib0 vdd vss cccii
Xcl    x    vss cl

* CCCS, beta = I_B4/(2 I_B3)
Xota3  vref vz_fb vz ib3 vdd vss ota
Xota4  vz   vref t2 t1 ib4 s3 s2 s1 s0 vdd vss ota_dual

* vz lag-lead
* R_e and C_e turn the vz pole into a pole-zero pair a factor 1 + 1/(g_m3 R_e)
* apart. Above the zero the multiplier admittance flattens into a conductance
* instead of turning inductive, so the extra lag of the fast nodes no longer
* makes its real part negative.
XRE    vz   e   vss rhigh w=0.5u l=60u               ; 0.3 MOhm, zero ten times the pole
XCE    e    vss cap_cmim w=26u l=26u                ; 0.94 pF, pole near 60 kHz

* output damping
Xdmp   t1   t2  vss damper

* estimated wire loads
Cw_vy  vy   vss 10f
Cw_x   x    vss 20f
Cw_vz  vz   vss 10f
.ends multiplier_open
