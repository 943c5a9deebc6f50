* ----------------------------------------------------------------------------
* transconductor.sp   weak-inversion multi-tanh doublets into shared loads
* ----------------------------------------------------------------------------
* Into outp flows G_m x ((inp - inn) - (fbp - fbn)). Each input is a
* multi-tanh doublet, two pairs whose devices are sized 4 to 1 in opposite
* senses, so their tanh curves sit n V_T ln 4 apart. The sum stays within 5%
* of its centre slope up to about 50 mV and within 25% up to about 80 mV,
* where a plain pair has lost two thirds. G_m still follows I_tail/(n V_T),
* so the corner tracks the PTAT reference. The loads follow vcmfb from the cmfb
* block, which alone sets the output common mode.

.subckt transconductor inp inn outp outn fbp fbn vcmfb ib pd vdd vss

* tail mirrors
XMN0  ib    ib  vss vss sg13_hv_nmos w=4u    l=16u ; 420 nA diode, strong inversion
XMN1  tsa   ib  vss vss sg13_hv_nmos w=3.24u l=16u ; 340 nA, signal pair a
XMN2  tsb   ib  vss vss sg13_hv_nmos w=3.24u l=16u ; 340 nA, signal pair b
XMN3  tfa   ib  vss vss sg13_hv_nmos w=3.24u l=16u ; 340 nA, feedback pair a
XMN4  tfb   ib  vss vss sg13_hv_nmos w=3.24u l=16u ; 340 nA, feedback pair b

* signal doublet, drains crossed so that inp drives current into outp
* W/L 24 and 6 carry 4/5 and 1/5 of a tail, both at an inversion
* coefficient near 0.065.
XM1a  outn  inp tsa vss sg13_hv_nmos w=96u l=4u
XM2a  outp  inn tsa vss sg13_hv_nmos w=24u l=4u
XM1b  outn  inp tsb vss sg13_hv_nmos w=24u l=4u
XM2b  outp  inn tsb vss sg13_hv_nmos w=96u l=4u

* feedback doublet, alike
XM3a  outp  fbp tfa vss sg13_hv_nmos w=96u l=4u
XM4a  outn  fbn tfa vss sg13_hv_nmos w=24u l=4u
XM3b  outp  fbp tfb vss sg13_hv_nmos w=24u l=4u
XM4b  outn  fbn tfb vss sg13_hv_nmos w=96u l=4u

* loads set by the common-mode feedback
XMP1  outp  vcmfb vdd vdd sg13_hv_pmos w=7.8u l=4u ; 2.6 x the cmfb diode, L at the 4u floor for speed
XMP2  outn  vcmfb vdd vdd sg13_hv_pmos w=7.8u l=4u ; 2.6 x the cmfb diode, L at the 4u floor for speed

* output join in power-down
* With every tail off the outputs float. One switch joins them, so that no
* differential reaches the feedback stage while the lane is down.
XMJ   outp  pd  outn vss sg13_hv_nmos w=1u l=1u  ; on at pd = vdd, outputs near 1.5 V

* estimated wire loads
Cw_tsa   tsa   vss 5f
Cw_tsb   tsb   vss 5f
Cw_tfa   tfa   vss 5f
Cw_tfb   tfb   vss 5f
Cw_ib    ib    vss 2f
.ends transconductor
