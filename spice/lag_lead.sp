* ----------------------------------------------------------------------------
* lag_lead.sp   vz lag-lead, R_e and code-switched C_e
* ----------------------------------------------------------------------------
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

.subckt lag_lead vz s3 s2 s1 s0 vss
XRE    vz   e   vss rhigh w=0.5u l=60u               ; 0.2 MOhm, zero near 850 kHz at k = 100
XCEF   e    vss cap_cmim w=11.3u l=11.3u            ; 0.19 pF, always on
XCE0   e    e0  cap_cmim w=7.1u  l=7.1u             ; 0.075 pF, one unit
XCE1   e    e1  cap_cmim w=10u   l=10u              ; two units
XCE2   e    e2  cap_cmim w=14.1u l=14.1u            ; four units
XCE3   e    e3  cap_cmim w=20u   l=20u              ; eight units, 0.94 pF in all at k = 100
XSE0   e0   s0  vss  vss sg13_hv_nmos w=2u l=0.5u   ; section switches, about 0.8 kOhm on
XSE1   e1   s1  vss  vss sg13_hv_nmos w=2u l=0.5u
XSE2   e2   s2  vss  vss sg13_hv_nmos w=2u l=0.5u
XSE3   e3   s3  vss  vss sg13_hv_nmos w=2u l=0.5u
.ends lag_lead
