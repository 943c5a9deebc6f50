* ----------------------------------------------------------------------------
* analog_ready.sp   supply and bias monitor for the core
* ----------------------------------------------------------------------------
* The chain of five pmos diodes lifts va only once vdd exceeds their drop at
* the sink current. Then XMOK and the bias sink XMNS pull nrdy low against
* XMPK. Without bias current every pull-down on nrdy is hard off (gate at
* 0 V), while XMPK and XCNR hold nrdy at vdd, so ready stays low.

.subckt analog_ready vdd vddc vss ib pd ready

* bias reference
XMN0  ib   ib   vss  vss sg13_hv_nmos w=5u   l=10u  ; 50 nA diode
XMNP  pb   ib   vss  vss sg13_hv_nmos w=0.5u l=10u  ; 5 nA into the pmos reference
XMPP  pb   pb   vdd  vdd sg13_hv_pmos w=1u   l=10u  ; pmos reference diode

* supply threshold
XMC1  c1   c1   vdd  c1  sg13_hv_pmos w=2u   l=4u   ; diode, well at source
XMC2  c2   c2   c1   c2  sg13_hv_pmos w=2u   l=4u   ; diode, well at source
XMC3  c3   c3   c2   c3  sg13_hv_pmos w=2u   l=4u   ; diode, well at source
XMC4  c4   c4   c3   c4  sg13_hv_pmos w=2u   l=4u   ; diode, well at source
XMC5  va   va   c4   va  sg13_hv_pmos w=2u   l=4u   ; five drops set about 2.5 V
XMNA  va   ib   vss  vss sg13_hv_nmos w=1u   l=10u  ; threshold sink, 8.3 nA at tt

* hysteresis
* The extra sink acts only while nrdy is high, so the threshold falls once
* ready is reached.
XMNX  hx   ib   vss  vss sg13_hv_nmos w=1u   l=10u  ; 10 nA extra sink
XMNH  va   nrdy hx   vss sg13_hv_nmos w=1u   l=1u   ; switch, on while not ready

* not-ready node
* XCNR couples nrdy to vdd, so nrdy follows a fast supply ramp before any
* bias current flows.
XMPK  nrdy pb   vdd  vdd sg13_hv_pmos w=1u   l=10u  ; 5 nA pull-up
XCNR  vdd  nrdy cap_cmim w=7u l=7u               ; 74 fF, five times the node
XMOK  ns   va   vss  vss sg13_hv_nmos w=1u   l=1u   ; supply good switch
XMNS  nrdy ib   ns   vss sg13_hv_nmos w=2u   l=10u  ; 20 nA, four times XMPK

* ready in the vdd domain
XMPR  rdh  pb   vdd  vdd sg13_hv_pmos w=1u   l=10u  ; 5 nA pull-up
XMNR  rdh  nrdy vss  vss sg13_hv_nmos w=1u   l=1u   ; pull-down, on while not ready

* power-down
* pd drives ready low directly, since every pull above is biased from the
* tree and floats once the tree is off. XMDN lifts nrdy to about vdd less a
* threshold, which also sets the hysteresis, so the detector restarts from
* not ready at the release.
XMDN  vdd  pd   nrdy vss sg13_hv_nmos w=1u   l=0.5u ; nrdy up in power-down
XMDR  rdh  pd   vss  vss sg13_hv_nmos w=1u   l=0.5u ; rdh down in power-down

* buffer to the core supply
XMI1N rdb  rdh  vss  vss sg13_hv_nmos w=0.5u l=0.5u ; input at vdd levels
XMI1P rdb  rdh  vddc vddc sg13_hv_pmos w=1u  l=0.5u ; hard off at vdd input
XMI2N ready rdb vss  vss sg13_hv_nmos w=0.5u l=0.5u ; output low
XMI2P ready rdb vddc vddc sg13_hv_pmos w=1u  l=0.5u ; output high

* estimated wire loads
Cw_ib   ib   vss 2f
Cw_pb   pb   vss 2f
Cw_c1   c1   vss 2f
Cw_c2   c2   vss 2f
Cw_c3   c3   vss 2f
Cw_c4   c4   vss 2f
Cw_va   va   vss 3f
Cw_hx   hx   vss 1f
Cw_nrdy nrdy vss 3f
Cw_ns   ns   vss 1f
Cw_rdh  rdh  vss 3f
Cw_rdb  rdb  vss 2f
.ends analog_ready
