* ----------------------------------------------------------------------------
* bias.sp   PTAT mirror tree, select branches and vref
* ----------------------------------------------------------------------------
* Every copy is a whole number of 25 nA units, 1u by 40u pmos at an inversion
* coefficient near 8, so the tree matches to about 1% and follows the PTAT
* reference. The few odd ratios change the unit width only. The select
* branches give ib4 = code x 25 nA, a twelfth of OTA4's tail. pd high parts
* the reference and the lane line from the pin and pulls both to vdd, which
* stops every current of the filter.

.subckt bias vdd vss ibias pd s3 s2 s1 s0 ib_tc ib_cm ib1 ib2 ib3 ib0 ib4 ib_rdy vref

* ---------------------------------------------------------------- shared part
* The reference mirror and vref. In the four-lane version this part
* powers down only when every lane is down. Here it follows pd.

* reference input switch
* In power-down the switch opens, so the receiver's sink pulls the pin
* into triode with no current, and ref is pulled to vdd.
XMRS     ibias  pd    ref  vdd sg13_hv_pmos w=2u    l=0.5u  ; 4.6 kOhm at 100 nA, tt
XMRU     ref    pdb   vdd  vdd sg13_hv_pmos w=1u    l=0.5u  ; ref pull-up in power-down

* reference diode, 4 units
XMR1     ref    ref   vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 100 nA reference, 25 nA a unit
XMR2     ref    ref   vdd  vdd sg13_hv_pmos w=1u    l=40u
XMR3     ref    ref   vdd  vdd sg13_hv_pmos w=1u    l=40u
XMR4     ref    ref   vdd  vdd sg13_hv_pmos w=1u    l=40u

* vref, 4 units
XMVR_1   vref   ref   vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 100 nA into the vref diode
XMVR_2   vref   ref   vdd  vdd sg13_hv_pmos w=1u    l=40u
XMVR_3   vref   ref   vdd  vdd sg13_hv_pmos w=1u    l=40u
XMVR_4   vref   ref   vdd  vdd sg13_hv_pmos w=1u    l=40u

* vref diode and bypass
* One long diode rather than a stack, so only one threshold moves with the
* process. It runs above its zero-TC point, so vref rises with temperature
* and the slow cold and fast hot corners stay within 25 mV of typical.
XMV      vref   vref  vss  vss sg13_hv_nmos w=0.5u  l=130u ; 1.40 V at 100 nA, IC near 100
XCV      vref   vss   cap_cmim w=36.5u l=36.5u               ; 2 pF bypass

* ---------------------------------------------------------------- lane part
* Every copy below hangs on the lane line, which the lane's own
* power-down parts from ref and pulls to vdd, so every tail and branch
* of the filter stops.
XMLS     lane   pd    ref  vdd sg13_hv_pmos w=1u    l=0.5u  ; lane line pass switch
XMLU     lane   pdb   vdd  vdd sg13_hv_pmos w=1u    l=0.5u  ; lane line pull-up in power-down

* power-down inverter, also for the shared part's pull-up
XIPN     pdb    pd    vss  vss sg13_hv_nmos w=0.5u  l=0.5u
XIPP     pdb    pd    vdd  vdd sg13_hv_pmos w=1u    l=0.5u

* transconductor, 16.8 units
XMTC_1   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u  ; 420 nA, unit width 1.055u
XMTC_2   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_3   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_4   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_5   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_6   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_7   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_8   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_9   ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_10  ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_11  ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_12  ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_13  ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_14  ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_15  ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u
XMTC_16  ib_tc  lane  vdd  vdd sg13_hv_pmos w=1.055u l=40u

* CMFB, 12 units
XMCM_1   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 300 nA
XMCM_2   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_3   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_4   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_5   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_6   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_7   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_8   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_9   ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_10  ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_11  ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMCM_12  ib_cm  lane  vdd  vdd sg13_hv_pmos w=1u    l=40u

* OTA1, 6 units
XMB1_1   ib1    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 150 nA, a quarter of the 600 nA tail
XMB1_2   ib1    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB1_3   ib1    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB1_4   ib1    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB1_5   ib1    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB1_6   ib1    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u

* OTA2, 3 units
XMB2_1   ib2    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 75 nA, a quarter of the 300 nA tail
XMB2_2   ib2    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMB2_3   ib2    lane  vdd  vdd sg13_hv_pmos w=1u    l=40u

* OTA3, a design-time size
* The width of XMB3 was chosen at design time for C_eq = 500 pF at k = 50
* at typical, where it absorbs the conveyor gain a_X. No part is trimmed.
XMB3     ib3    lane  vdd  vdd sg13_hv_pmos w=0.975u l=40u  ; 24.5 nA, sets beta with I_B4

* conveyor, 2.8 units
XMB0_1   ib0    lane  vdd  vdd sg13_hv_pmos w=1.43u l=40u  ; 70 nA, unit width 1.43u
XMB0_2   ib0    lane  vdd  vdd sg13_hv_pmos w=1.43u l=40u

* analog ready, 2 units
XMRD_1   ib_rdy lane  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 50 nA
XMRD_2   ib_rdy lane  vdd  vdd sg13_hv_pmos w=1u    l=40u

* select line
* The select branches hang on a gate line of their own, fed through an
* nmos mirror, so that no branch event reaches the shared reference line.
XMSC_1   nsel   lane  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 50 nA copy for the select line
XMSC_2   nsel   lane  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMNS_1   nsel   nsel  vss  vss sg13_hv_nmos w=1u    l=40u  ; nmos diode, IC near 6
XMNS_2   nsel   nsel  vss  vss sg13_hv_nmos w=1u    l=40u
XMNP_1   psel   nsel  vss  vss sg13_hv_nmos w=0.99u l=40u  ; 50 nA, narrowed for its higher Vds
XMNP_2   psel   nsel  vss  vss sg13_hv_nmos w=0.99u l=40u
XMPS_1   psel   psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; select line diode, 2 units
XMPS_2   psel   psel  vdd  vdd sg13_hv_pmos w=1u    l=40u

* select branches, 1, 2, 4 and 8 units
XMS0     d0     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 25 nA
XMS1_1   d1     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 50 nA
XMS1_2   d1     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_1   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 100 nA
XMS2_2   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_3   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS2_4   d2     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_1   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u  ; 200 nA
XMS3_2   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_3   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_4   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_5   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_6   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_7   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u
XMS3_8   d3     psel  vdd  vdd sg13_hv_pmos w=1u    l=40u

* branch steering
* Every branch always conducts, into ib4 while its bit is high and into
* the dump diode while it is low, so its mirror never leaves saturation
* and its drain moves only between two levels near 0.7 V. A branch that
* was opened at its drain rose to vdd, and at the next switch-on its
* channel and drain charge surged into ib4 and OTA4's tail (failure note
* 'Outputs kicked at a select code step'). The steered current costs
* nothing at code 5, since the 25 nA unit is a third of the former 75 nA.
XSW0     ib4    s0    d0   vss sg13_hv_nmos w=2u    l=0.5u  ; 25 nA into ib4
XSW1     ib4    s1    d1   vss sg13_hv_nmos w=2u    l=0.5u  ; 50 nA into ib4
XSW2     ib4    s2    d2   vss sg13_hv_nmos w=2u    l=0.5u  ; 100 nA into ib4
XSW3     ib4    s3    d3   vss sg13_hv_nmos w=2u    l=0.5u  ; 200 nA into ib4
XSD0     dump   sb0   d0   vss sg13_hv_nmos w=2u    l=0.5u  ; into the dump
XSD1     dump   sb1   d1   vss sg13_hv_nmos w=2u    l=0.5u
XSD2     dump   sb2   d2   vss sg13_hv_nmos w=2u    l=0.5u
XSD3     dump   sb3   d3   vss sg13_hv_nmos w=2u    l=0.5u
XMD      dump   dump  vss  vss sg13_hv_nmos w=1.35u l=8u  ; dump diode, OTA4 diode density

* select bit inverters
XIN0     sb0    s0    vss  vss sg13_hv_nmos w=0.5u  l=0.5u
XIP0     sb0    s0    vdd  vdd sg13_hv_pmos w=1u    l=0.5u
XIN1     sb1    s1    vss  vss sg13_hv_nmos w=0.5u  l=0.5u
XIP1     sb1    s1    vdd  vdd sg13_hv_pmos w=1u    l=0.5u
XIN2     sb2    s2    vss  vss sg13_hv_nmos w=0.5u  l=0.5u
XIP2     sb2    s2    vdd  vdd sg13_hv_pmos w=1u    l=0.5u
XIN3     sb3    s3    vss  vss sg13_hv_nmos w=0.5u  l=0.5u
XIP3     sb3    s3    vdd  vdd sg13_hv_pmos w=1u    l=0.5u

* estimated wire loads
Cw_ibias ibias vss 5f
Cw_ref   ref   vss 10f
Cw_lane  lane  vss 15f
Cw_dump  dump  vss 3f
Cw_psel  psel  vss 10f
Cw_nsel  nsel  vss 3f
Cw_d0    d0    vss 3f
Cw_d1    d1    vss 3f
Cw_d2    d2    vss 4f
Cw_d3    d3    vss 6f
.ends bias
