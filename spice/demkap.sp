* ----------------------------------------------------------------------------
* demkap.sp   gm-C follower-integrator with a floating capacitance multiplier
* ----------------------------------------------------------------------------
* f_c = G_m/(2 pi C_eq), with C_eq = k x 10 pF and k = 10 x code.

.subckt demkap vdd vddc vss ibias inp inn outp outn k3 k2 k1 k0 pd ready
* feedback and CMFB wires closed
Xopen  vdd vddc vss ibias inp inn outp outn outp outn vcmfb vcmfb
+      k3 k2 k1 k0 pd ready demkap_open
.ends demkap

* ----------------------------------------------------------------------------
* The whole filter with its two loops open. The loop bench drives fbp, fbn
* and the CMFB wire on their own, and demkap above closes them with plain
* wires, so the two share one netlist.
.subckt demkap_open vdd vddc vss ibias inp inn outp outn fbp fbn vcmfb vcmfb_tc
+      k3 k2 k1 k0 pd ready

* follower-integrator
Xtc    inp  inn  outp outn fbp fbn vcmfb_tc ib_tc pd_h vdd vss transconductor
Xcm    outp outn inp  inn  vcmfb ib_cm vdd vss cmfb

* floating C_eq across the outputs
Xmul   outp outn vref ib1 ib2 ib3 ib0 ib4 s3 s2 s1 s0 vdd vss multiplier

* bias tree and select branches
Xbias  vdd vss ibias pd_h s3 s2 s1 s0 ib_tc ib_cm ib1 ib2 ib3 ib0 ib4 ib_rdy vref
+      bias

* select bits and power-down to the vdd domain
Xls3   k3   s3   vddc vdd vss level_shifter
Xls2   k2   s2   vddc vdd vss level_shifter
Xls1   k1   s1   vddc vdd vss level_shifter
Xls0   k0   s0   vddc vdd vss level_shifter
Xlspd  pd   pd_h vddc vdd vss level_shifter

* analog ready to the core
Xrdy   vdd  vddc vss ib_rdy pd_h ready analog_ready

* estimated wire loads
* The select and power-down pins carry their route to the shifters. With
* only the shifters' gates there, a 1 kOhm driver and the gates' internal
* nodes stopped the transient at a code edge ('timestep too small').
Cw_k3    k3    vss 20f
Cw_k2    k2    vss 20f
Cw_k1    k1    vss 20f
Cw_k0    k0    vss 20f
Cw_pd    pd    vss 20f
Cw_outp  outp  vss 30f
Cw_outn  outn  vss 30f
Cw_vcmfb vcmfb vss 10f
Cw_vref  vref  vss 20f
Cw_s3    s3    vss 20f
Cw_s2    s2    vss 20f
Cw_s1    s1    vss 20f
Cw_s0    s0    vss 20f
Cw_ib1   ib1   vss 10f
Cw_ib2   ib2   vss 10f
Cw_ib3   ib3   vss 10f
Cw_ib0   ib0   vss 10f
Cw_ib4   ib4   vss 10f
Cw_ibtc  ib_tc vss 10f
Cw_ibcm  ib_cm vss 10f
Cw_ibrdy ib_rdy vss 10f
Cw_pdh   pd_h  vss 30f
.ends demkap_open
