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
*
* Most of C_e is binary sections switched by the select bits, so it follows
* the code. The resonance that it damps scales with g_m4, that is with the
* code, while a fixed 0.94 pF lagged most at k = 20, whose corner is highest,
* and pulled the tuning ratio under 4.5. The fixed 0.19 pF keeps the quality
* factor of the output resonance under 4 at k = 20.
XRE    vz   e   vss rhigh w=0.5u l=60u               ; 0.2 MOhm, zero near 850 kHz at k = 100
XCEF   e    vss cap_cmim w=11.3u l=11.3u            ; 0.19 pF, always on
XCE0   e    e0  cap_cmim w=7.1u  l=7.1u             ; 0.075 pF, one unit
XCE1   e    e1  cap_cmim w=10u   l=10u              ; two units
XCE2   e    e2  cap_cmim w=14.1u l=14.1u            ; four units
XCE3   e    e3  cap_cmim w=20u   l=20u              ; eight units, 0.94 pF in all at k = 100
XSE0   e0   s0  vss  vss sg13_hv_nmos w=2u l=0.5u   ; section switches, about 1 kOhm on
XSE1   e1   s1  vss  vss sg13_hv_nmos w=2u l=0.5u
XSE2   e2   s2  vss  vss sg13_hv_nmos w=2u l=0.5u
XSE3   e3   s3  vss  vss sg13_hv_nmos w=2u l=0.5u

* output damping
Xdmp   t1   t2  vss damper

* estimated wire loads
Cw_vy  vy   vss 10f
Cw_x   x    vss 20f
Cw_vz  vz   vss 10f
Cw_e   e    vss 5f
Cw_e0  e0   vss 2f
Cw_e1  e1   vss 2f
Cw_e2  e2   vss 2f
Cw_e3  e3   vss 2f
.ends multiplier_open
