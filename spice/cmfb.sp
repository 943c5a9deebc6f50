* ----------------------------------------------------------------------------
* cmfb.sp   differential-difference pair common-mode feedback
* ----------------------------------------------------------------------------
* Pair A compares outp with inp and pair B outn with inn. The summed inp and
* inn branches feed the vcmfb diode, which the transconductor loads mirror
* 2.6 to 1 (7.8 um against 3 um). A rising output common mode lowers the
* diode's current, so the loads source less. Currents below are those at tt
* and k = 100, where each load carries 696 nA against 271 nA in the diode.

.subckt cmfb outp outn inp inn vcmfb ib vdd vss

* tail mirrors
XMN0  ib    ib  vss vss sg13_hv_nmos w=3u   l=10u ; 300 nA diode, strong inversion
XMN1  taila ib  vss vss sg13_hv_nmos w=1u   l=10u ; 90 nA pair A tail
XMN2  tailb ib  vss vss sg13_hv_nmos w=1u   l=10u ; 90 nA pair B tail

* fixed share of the vcmfb diode
* The 176 nA sink speeds up the vcmfb pole and lowers the load ratio, so the
* loop keeps its margin when the outputs carry much less than 2 pF.
XMN3  vcmfb ib  vss vss sg13_hv_nmos w=1.8u l=10u ; 176 nA extra diode current

* difference pairs
XMA1  sense outp taila vss sg13_hv_nmos w=10u l=2u ; weak inversion, W/L 5 at about 45 nA
XMA2  vcmfb inp  taila vss sg13_hv_nmos w=10u l=2u
XMB1  sense outn tailb vss sg13_hv_nmos w=10u l=2u
XMB2  vcmfb inn  tailb vss sg13_hv_nmos w=10u l=2u

* diodes
XMP1  sense sense vdd vdd sg13_hv_pmos w=1.15u l=4u ; 84 nA, drain 24 mV above vcmfb
XMP2  vcmfb vcmfb vdd vdd sg13_hv_pmos w=3u    l=4u ; 271 nA, mirrored by the loads

* estimated wire loads
Cw_taila taila vss 3f
Cw_tailb tailb vss 3f
Cw_sense sense vss 3f
Cw_ib    ib    vss 2f
.ends cmfb
