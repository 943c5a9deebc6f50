* ----------------------------------------------------------------------------
* budget_netlist.sp   kit devices in the forms the netlists use
* ----------------------------------------------------------------------------
.subckt pair inp inn out ib vdd vss ldeg=240u
XMN0  ib   ib  vss vss sg13_hv_nmos w=1u l=20u   ; I_B diode
XM1   d1   inp sa  vss sg13_hv_nmos w=10u l=1u
XRD   sa   sb  vss rhigh w=0.5u l={ldeg}
XCB   b    vss cap_cmim w=3u l=3u                    ; 13 fF
XMP1  d1   d1  vdd vdd
+     sg13_hv_pmos w=2u
+     l=4u    ; continued
Cw_d1 d1   vss 2f
.ends pair

.subckt top t1 t2 vss
Xp    t1 t2 o ib vdd vss pair ldeg=480u
XRE   t1  e   vss RPPD w = 2u l = 380u $ spaced parameters
.ends top

.control
meas tran vend find v(o) at=1m
.endc
