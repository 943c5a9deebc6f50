* ----------------------------------------------------------------------------
* cccii.sp   class-AB translinear current-controlled conveyor
* ----------------------------------------------------------------------------
* Y drives B through a pmos follower. B drives the X nmos M3 and its replica
* M1, whose source A sits near the level of X. M6 shifts A down to H, which
* drives the X pmos M4, so the replica sets the output pair's idle current
* whatever the body effect of the substrate nmos. It idles below I0, since
* M3 has about 1.0 V of Vds against 2.1 V on M1 and X settles about 4 mV
* under A. The pair carries 63 nA against 69 nA in the replica at tt, and
* 55 nA against 63 nA at slow, which raises r_x. X follows Y with a_X near
* 1/n. Z delivers the X current, I3 - I4.

.subckt cccii y x z ib vdd vss

* bias reference
XMN0  ib  ib  vss vss sg13_hv_nmos w=1u  l=20u   ; 70 nA diode, long for matching
XMN1  h   ib  vss vss sg13_hv_nmos w=1u  l=20u   ; I0 sink under the replica
XMN2  pb  ib  vss vss sg13_hv_nmos w=1u  l=20u   ; I0 into the pmos reference
XMP0  pb  pb  vdd vdd sg13_hv_pmos w=1u  l=10u   ; pmos reference diode
XMP1  b   pb  vdd vdd sg13_hv_pmos w=1u  l=10u   ; I0 source over the follower

* input follower
XM2   vss y   b   b   sg13_hv_pmos w=5u  l=1u    ; body at source, gain near 1

* replica of X
XM1   vdd b   a   vss sg13_hv_nmos w=5u  l=1u    ; matches M3, source at the X level
XM6   h   h   a   a   sg13_hv_pmos w=5u  l=1u    ; matches M4, level shift to H

* class-AB output at X
XM3   d3  b   x   vss sg13_hv_nmos w=5u  l=1u    ; X nmos, weak inversion
XM4   d4  h   x   x   sg13_hv_pmos w=5u  l=1u    ; X pmos, well at X

* Z mirrors
* Each source carries 0.22 V to 0.27 V of rhigh at tt, so a threshold error
* moves the current only by dV/(I R) and the mirror matches without large
* gates.
* The resistors' own capacitance sits at the sources, where it does not slow
* the mirror.
XMPZ0 d3  d3  sp0 vdd sg13_hv_pmos w=2u  l=4u    ; I3 diode, 8 um2
XMPZ1 z   d3  sp1 vdd sg13_hv_pmos w=2u  l=4u    ; I3 copy to Z
XRPZ0 vdd sp0 vss rhigh w=0.5u l=1330u            ; 4.3 MOhm, 0.27 V at the 63 nA idle
XRPZ1 vdd sp1 vss rhigh w=0.5u l=1330u
XMNZ0 d4  d4  sn0 vss sg13_hv_nmos w=8u  l=1u    ; I4 diode, 8 um2, wide for headroom
XMNZ1 z   d4  sn1 vss sg13_hv_nmos w=8u  l=1u    ; I4 copy to Z
XRNZ0 sn0 vss vss rhigh w=0.5u l=1100u            ; 3.6 MOhm, 0.22 V at the 63 nA idle
XRNZ1 sn1 vss vss rhigh w=0.5u l=1100u

* source bypass
* A degenerated diode is slow, (1 + g_m R)/g_m against its gate and wiring
* capacitance, and the drawn d3 and d4 nets made the two mirrors lag apart
* until the output nodes lost their passivity at the fast corner. These
* capacitors short the resistors above a few hundred kilohertz, where the
* mirrors then run at the speed of plain diodes. At DC they do nothing.
XCP0  sp0 vdd cap_cmim w=10u l=10u                 ; 150 fF, bottom plate on the rail
XCP1  sp1 vdd cap_cmim w=10u l=10u
XCN0  sn0 vss cap_cmim w=10u l=10u
XCN1  sn1 vss cap_cmim w=10u l=10u

.ends cccii
