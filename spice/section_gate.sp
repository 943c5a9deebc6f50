* ----------------------------------------------------------------------------
* section_gate.sp   C_e section enables, every section on at code 0
* ----------------------------------------------------------------------------
* c_i = s_i OR (code = 0). A section's bottom plate floats while its switch
* is off, so every section is on during demkap_ctrl's code-0 hold and in
* power-down, and each plate is at 0 V when its section opens. It stays
* there only where vz has settled by the end of the hold. After a power-up
* from 0 V or a release from power-down vz is still above its operating
* level then, and its fall pulls the open plates below 0 V, which kicks the
* outputs when they close (datasheet, section 3.2). Static CMOS in the vdd
* domain, no standing current.

.subckt section_gate s3 s2 s1 s0 c3 c2 c1 c0 vdd vss

* code zero, NOR of the four bits
XZP3  z3   s3   vdd  vdd sg13_hv_pmos w=2u   l=0.5u  ; series stack, four high
XZP2  z2   s2   z3   vdd sg13_hv_pmos w=2u   l=0.5u
XZP1  z1   s1   z2   vdd sg13_hv_pmos w=2u   l=0.5u
XZP0  zero s0   z1   vdd sg13_hv_pmos w=2u   l=0.5u
XZN3  zero s3   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XZN2  zero s2   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XZN1  zero s1   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XZN0  zero s0   vss  vss sg13_hv_nmos w=0.5u l=0.5u

* section 3, NOR then inverter
XAP3  a3   s3   vdd  vdd sg13_hv_pmos w=2u   l=0.5u
XBP3  n3   zero a3   vdd sg13_hv_pmos w=2u   l=0.5u
XAN3  n3   s3   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XBN3  n3   zero vss  vss sg13_hv_nmos w=0.5u l=0.5u
XIN3  c3   n3   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XIP3  c3   n3   vdd  vdd sg13_hv_pmos w=1u   l=0.5u

* section 2
XAP2  a2   s2   vdd  vdd sg13_hv_pmos w=2u   l=0.5u
XBP2  n2   zero a2   vdd sg13_hv_pmos w=2u   l=0.5u
XAN2  n2   s2   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XBN2  n2   zero vss  vss sg13_hv_nmos w=0.5u l=0.5u
XIN2  c2   n2   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XIP2  c2   n2   vdd  vdd sg13_hv_pmos w=1u   l=0.5u

* section 1
XAP1  a1   s1   vdd  vdd sg13_hv_pmos w=2u   l=0.5u
XBP1  n1   zero a1   vdd sg13_hv_pmos w=2u   l=0.5u
XAN1  n1   s1   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XBN1  n1   zero vss  vss sg13_hv_nmos w=0.5u l=0.5u
XIN1  c1   n1   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XIP1  c1   n1   vdd  vdd sg13_hv_pmos w=1u   l=0.5u

* section 0
XAP0  a0   s0   vdd  vdd sg13_hv_pmos w=2u   l=0.5u
XBP0  n0   zero a0   vdd sg13_hv_pmos w=2u   l=0.5u
XAN0  n0   s0   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XBN0  n0   zero vss  vss sg13_hv_nmos w=0.5u l=0.5u
XIN0  c0   n0   vss  vss sg13_hv_nmos w=0.5u l=0.5u
XIP0  c0   n0   vdd  vdd sg13_hv_pmos w=1u   l=0.5u

* estimated wire loads
Cw_zero zero vss 3f
Cw_n3   n3   vss 1f
Cw_n2   n2   vss 1f
Cw_n1   n1   vss 1f
Cw_n0   n0   vss 1f
.ends section_gate
