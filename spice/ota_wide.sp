* ----------------------------------------------------------------------------
* ota_wide.sp   degenerated weak-inversion pair with split tails
* ----------------------------------------------------------------------------
* OTA1 and OTA2 of the VCVS. The rhigh between the split sources carries up
* to I_B/2, about 0.23 V in both OTAs, which widens the linear range so that
* C_eq moves only a few percent with 60 mV of DC across the terminals. ldeg
* scales with 1/I_B so that g_m R, and with it the shape of the tanh, is the
* same in both OTAs and alpha stays I_B1/I_B2.

.subckt ota_wide inp inn out ib vdd vss ldeg=240u

* tails, a quarter in the reference
* The diode takes I_B/4 from the bias tree and each tail twice that, which
* saves 0.68 uA in the two OTAs over a diode at the full tail current.
XMN0  ib   ib  vss vss sg13_hv_nmos w=1u l=20u   ; I_B/4 diode
XMN1a sa   ib  vss vss sg13_hv_nmos w=1u l=20u   ; I_B/2 tail, unit a
XMN1b sa   ib  vss vss sg13_hv_nmos w=1u l=20u   ; I_B/2 tail, unit b
XMN2a sb   ib  vss vss sg13_hv_nmos w=1u l=20u   ; I_B/2 tail, unit a
XMN2b sb   ib  vss vss sg13_hv_nmos w=1u l=20u   ; I_B/2 tail, unit b

* input pair
XM1   d1   inp sa  vss sg13_hv_nmos w=10u l=1u   ; W/L 10, IC near 0.2 at 300 nA
XM2   out  inn sb  vss sg13_hv_nmos w=10u l=1u   ; W/L 10, IC near 0.2 at 300 nA

* degeneration
* 240 um of rhigh is about 0.8 MOhm, near 7/g_m at 300 nA a side.
XRD   sa   sb  vss rhigh w=0.5u l={ldeg}

* mirror load
XMP1  d1   d1  vdd vdd sg13_hv_pmos w=2u l=4u    ; moderate inversion, fast
XMP2  out  d1  vdd vdd sg13_hv_pmos w=2u l=4u    ; moderate inversion, fast

* estimated wire loads
Cw_d1 d1   vss 2f
Cw_sa sa   vss 4f
Cw_sb sb   vss 4f
Cw_ib ib   vss 2f
.ends ota_wide
