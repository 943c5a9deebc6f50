* ----------------------------------------------------------------------------
* bias.sp   PTAT mirror tree, select branches and vref
* ----------------------------------------------------------------------------
* Every copy is a whole number of 25 nA units, 1u by 40u pmos at an inversion
* coefficient near 8, so the tree matches to about 1% and follows the PTAT
* reference. The few odd ratios change the unit width only.

.subckt bias vdd vss ibias s3 s2 s1 s0 ib_tc ib_cm ib1 ib2 ib3 ib0 ib4 ib_rdy vref

* reference diode, 4 units
XMR1     ibias  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 100 nA reference, 25 nA a unit
XMR2     ibias  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMR3     ibias  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMR4     ibias  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u

* transconductor, 16.8 units
XMTC_1   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u  ; 420 nA, unit width 1.055u
XMTC_2   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_3   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_4   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_5   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_6   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_7   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_8   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_9   ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_10  ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_11  ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_12  ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_13  ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_14  ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_15  ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_16  ib_tc  ibias vdd  vdd sg13_hv_pmos w=1.055u l=40u

* CMFB, 12 units
XMCM_1   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 300 nA
XMCM_2   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_3   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_4   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_5   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_6   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_7   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_8   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_9   ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_10  ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_11  ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_12  ib_cm  ibias vdd  vdd sg13_hv_pmos w=1u    l=40u

* OTA1, 6 units
XMB1_1   ib1    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 150 nA, a quarter of the 600 nA tail
XMB1_2   ib1    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB1_3   ib1    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB1_4   ib1    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB1_5   ib1    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB1_6   ib1    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u

* OTA2, 3 units
XMB2_1   ib2    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 75 nA, a quarter of the 300 nA tail
XMB2_2   ib2    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB2_3   ib2    ibias vdd  vdd sg13_hv_pmos w=1u    l=40u

* OTA3, a design-time size
* The width of XMB3 was chosen at design time for C_eq = 500 pF at k = 50
* at typical, where it absorbs the conveyor gain a_X. No part is trimmed.
XMB3     ib3    ibias vdd  vdd sg13_hv_pmos w=0.975u l=40u  ; 24.5 nA, sets beta with I_B4

* conveyor, 2.8 units
XMB0_1   ib0    ibias vdd  vdd sg13_hv_pmos w=1.43u l=40u  ; 70 nA, unit width 1.43u
XMB0_2   ib0    ibias vdd  vdd sg13_hv_pmos w=1.43u l=40u

* analog ready, 2 units
XMRD_1   ib_rdy ibias vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 50 nA
XMRD_2   ib_rdy ibias vdd  vdd sg13_hv_pmos w=1u    l=40u

* vref, 4 units
XMVR_1   vref   ibias vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 100 nA into the vref diode
XMVR_2   vref   ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMVR_3   vref   ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMVR_4   vref   ibias vdd  vdd sg13_hv_pmos w=1u    l=40u

* select line
* The select branches hang on a gate line of their own, fed through an
* nmos mirror. A branch that switches moves its units between triode and
* saturation, and on a shared line that channel charge shifted every
* output by about 10% for tens of microseconds. Here the kick stays within
* ib4, which settles to 1% in about 80 us.
XMSC_1   nsel   ibias vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 50 nA copy for the select line
XMSC_2   nsel   ibias vdd  vdd sg13_hv_pmos w=1u    l=40u
XMNS_1   nsel   nsel  vss  vss sg13_hv_nmos w=1u    l=40u  ; nmos diode, IC near 6
XMNS_2   nsel   nsel  vss  vss sg13_hv_nmos w=1u    l=40u
XMNP_1   psel   nsel  vss  vss sg13_hv_nmos w=0.99u l=40u  ; 50 nA, narrowed for its higher Vds
XMNP_2   psel   nsel  vss  vss sg13_hv_nmos w=0.99u l=40u
XMPS_1   psel   psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; select line diode, 2 units
XMPS_2   psel   psel  vdd  vdd sg13_hv_pmos w=1u    l=40u

* select branch 0, 3 units
XMS0_1   d0     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 75 nA
XMS0_2   d0     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS0_3   d0     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u

* select branch 1, 6 units
XMS1_1   d1     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 150 nA
XMS1_2   d1     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS1_3   d1     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS1_4   d1     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS1_5   d1     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS1_6   d1     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u

* select branch 2, 12 units
XMS2_1   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 300 nA
XMS2_2   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_3   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_4   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_5   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_6   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_7   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_8   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_9   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_10  d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_11  d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_12  d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u

* select branch 3, 24 units
XMS3_1   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 600 nA
XMS3_2   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_3   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_4   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_5   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_6   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_7   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_8   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_9   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_10  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_11  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_12  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_13  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_14  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_15  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_16  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_17  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_18  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_19  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_20  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_21  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_22  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_23  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_24  d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u

* branch switches
* The switch sits at the mirror output, so an off branch draws nothing: its
* mirror drain rises to vdd and the unit leaves saturation. The gate sees the
* full vdd level, so the switch stays on with ib4 up to 1.6 V.
XSW0     ib4    s0    d0   vss sg13_hv_nmos w=2u    l=0.5u  ; 75 nA branch
XSW1     ib4    s1    d1   vss sg13_hv_nmos w=2u    l=0.5u  ; 150 nA branch
XSW2     ib4    s2    d2   vss sg13_hv_nmos w=2u    l=0.5u  ; 300 nA branch
XSW3     ib4    s3    d3   vss sg13_hv_nmos w=2u    l=0.5u  ; 600 nA branch

* vref diode and bypass
* One long diode rather than a stack, so only one threshold moves with the
* process. It runs above its zero-TC point, so vref rises with temperature
* and the slow cold and fast hot corners stay within 25 mV of typical.
XMV      vref   vref  vss  vss sg13_hv_nmos w=0.5u  l=130u ; 1.40 V at 100 nA, IC near 100
XCV      vref   vss   cap_cmim w=36.5u l=36.5u               ; 2 pF bypass

* estimated wire loads
Cw_ibias ibias vss 20f
Cw_psel  psel  vss 10f
Cw_nsel  nsel  vss 3f
Cw_d0    d0    vss 3f
Cw_d1    d1    vss 3f
Cw_d2    d2    vss 4f
Cw_d3    d3    vss 6f
.ends bias
