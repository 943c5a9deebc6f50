* ----------------------------------------------------------------------------
* local_loops.sp   OTA2 and OTA3 loop gains, vref node, conveyor output
* ----------------------------------------------------------------------------
* The multiplier with its local loops open on their own ports, biased and
* driven as in the admittance bench. Each loop is broken at its feedback gate
* with a voltage and a current injection together. The gate alone would do
* at DC, but near the crossing its capacitance loads the OTA output, and a
* voltage injection alone then misreads the loop gain by Z_out/Z_gate.
*
* The terminals and vref are held at AC ground while OTA2 and OTA3 are
* measured, because both lead back into the loops. The terminals carry the
* multiplier's own path from vy through X, Z, vz, OTA4 and OTA1 back to vy,
* and vref feeds the other input of OTA2 and OTA3. With either one free,
* the circuit with OTA2's loop broken has a pair of right-half-plane poles,
* its loop gain encircles -1, and a margin read from it means nothing.
* Each of the two is a one-port and is judged on its own. The filter loop
* and node passivity rows judge the terminals. Here vref is judged by the
* node equation (Y_m + Y_b) v = 0 of the multiplier's vref port Y_m and the
* bias tree's vref output Y_b, whose loop gain T = Y_m/Y_b the voltage
* injection alone gives exactly. Neither side has a right-half-plane pole,
* so the node is stable while |T| stays below 1.
*
* The conveyor holds no feedback loop. X reaches only the sources of M3 and
* M4, the well of M4 and C_L, so no path returns from X to B, A or H. The
* translinear loop is a sum of gate-source voltages and carries signal one
* way. The one feedback is each output device's own gate-source drive,
* which C_L closes at X, where (Y_x + Y_CL) v_x = Y_f v_y with Y_x the
* admittance of the conveyor into X. So the margin of T = Y_x/Y_CL stands
* for the conveyor's stability. Y_x has no right-half-plane pole, since X
* shorted leaves no loop, and the margin also bounds the peaking of
* v_x/v_y. A second core at code 5, as in the conveyor bench,
* gives Y_x and the admittance into Y, and a twin of C_L gives Y_CL. The Y
* port of the multiplier's own conveyor loads vy inside the OTA2 loop, and
* its Z port loads vz inside the OTA3 loop.
.include spice/multiplier.sp
.include benches/fixture.inc
.include benches/select.inc

* multiplier with both local loops open, and its bias
Xmul  inp inn vrefm ib1 ib2 ib3 ib0 ib4 s3 s2 s1 s0 vdd 0 vy vyfb vz vzfb
+     multiplier_open
Xbias vdd 0 ibias 0 s3 s2 s1 s0 ib_tc ib_cm ib1 ib2 ib3 ib0 ib4 ib_rdy vref bias
Xls3  k3 s3 vddc vdd 0 level_shifter
Xls2  k2 s2 vddc vdd 0 level_shifter
Xls1  k1 s1 vddc vdd 0 level_shifter
Xls0  k0 s0 vddc vdd 0 level_shifter

* unused bias outputs into their receivers' diodes
XDtc  ib_tc ib_tc 0 0 sg13_hv_nmos w=1u l=20u
XDcm  ib_cm ib_cm 0 0 sg13_hv_nmos w=1u l=20u
XDrd  ib_rdy ib_rdy 0 0 sg13_hv_nmos w=1u l=20u

* terminals driven through 50 kOhm a side, feedback stage on them
Vsp   sp  0 dc {vcm}
Vsn   sn  0 dc {vcm}
Xload inp inn vload feedback_stage

* terminals at AC ground
Cacp  inp 0 1
Cacn  inn 0 1

* vref break, multiplier side positive
* Cr holds vrefm at AC ground for the OTA loops and is cut to 1e-18 F for
* the vref node.
Vr    vrefm vref dc 0 ac 0
Cr    vrefm 0 1

* OTA2 break, gate side positive
Vy2   vyfb vy dc 0 ac 0
Iy2   0 vyfb dc 0 ac 0

* OTA3 break, gate side positive
Vz3   vzfb vz dc 0 ac 0
Iz3   0 vzfb dc 0 ac 0

* ---------------------------------------------------------------- conveyor

* second tree at code 5, on a PTAT reference of its own
* At code 0 the open select switches leave the C_e sections and OTA4's
* sources floating, and the operating point failed at slow.
Bref2 ibias2 0 i=100n*(temper+273.15)/300.15
Vs23  s23 0 0
Vs22  s22 0 {vdd}
Vs21  s21 0 0
Vs20  s20 0 {vdd}
Xbia2 vdd 0 ibias2 0 s23 s22 s21 s20 ib_tc2 ib_cm2 ib12 ib22 ib32 ib02 ib42
+     ib_rdy2 vref2 bias
XD2tc ib_tc2  ib_tc2  0 0 sg13_hv_nmos w=1u l=20u
XD2cm ib_cm2  ib_cm2  0 0 sg13_hv_nmos w=1u l=20u
XD21  ib12    ib12    0 0 sg13_hv_nmos w=1u l=20u
XD22  ib22    ib22    0 0 sg13_hv_nmos w=1u l=20u
XD2rd ib_rdy2 ib_rdy2 0 0 sg13_hv_nmos w=1u l=20u

* second core, outputs held at 1.5 V
Xcore2 yc zc zc vref2 tc1 tc2 ib02 ib32 ib42 s23 s22 s21 s20 s23 s22 s21 s20 vdd 0 core
Vtc1  tc1 0 dc 1.5
Vtc2  tc2 0 dc 1.5

* Y at the DC level of vy through 100 kOhm, about the output resistance of
* OTA2. Rvf and Cvf keep the OTA2 runs off Y and load vy by only 10 pS.
Rvf   vy vyf 1e11
Cvf   vyf 0 1
Ey    yd 0 vyf 0 1
Vyc   ya yd dc 0 ac 0
Ryc   ya yc 100k

* X drive inside the second core, and the twin of C_L
* The twin is sixteen kit units as in cl, drawn out here because the
* extracted core brings no cl subcircuit with it.
Ixc   0 xcore2.x dc 0 ac 0
XT1   xt 0 cap_cmim w=20.4u l=20.4u
XT2   xt 0 cap_cmim w=20.4u l=20.4u
XT3   xt 0 cap_cmim w=20.4u l=20.4u
XT4   xt 0 cap_cmim w=20.4u l=20.4u
XT5   xt 0 cap_cmim w=20.4u l=20.4u
XT6   xt 0 cap_cmim w=20.4u l=20.4u
XT7   xt 0 cap_cmim w=20.4u l=20.4u
XT8   xt 0 cap_cmim w=20.4u l=20.4u
XT9   xt 0 cap_cmim w=20.4u l=20.4u
XT10  xt 0 cap_cmim w=20.4u l=20.4u
XT11  xt 0 cap_cmim w=20.4u l=20.4u
XT12  xt 0 cap_cmim w=20.4u l=20.4u
XT13  xt 0 cap_cmim w=20.4u l=20.4u
XT14  xt 0 cap_cmim w=20.4u l=20.4u
XT15  xt 0 cap_cmim w=20.4u l=20.4u
XT16  xt 0 cap_cmim w=20.4u l=20.4u
Vxt   xt 0 dc 0 ac 0

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save vy vyfb vz vzfb vref vrefm vy2#branch vz3#branch vr#branch
save xcore2.x yc ya vxt#branch

* The conveyor is its own circuit at AC, so its two runs ride on the OTA2
* runs at k = 20 and cost no operating point of their own.
foreach code 2 10
  if $code = 2
    alterparam b3=0
    alterparam b2=0
    alterparam b1=1
    alterparam b0=0
  end
  if $code = 10
    alterparam b3=1
    alterparam b2=0
    alterparam b1=1
    alterparam b0=0
  end
  reset
  alter @cr[capacitance]=1

  * OTA2 loop, t = (tv ti - 1)/(tv + ti + 2), and the conveyor X port
  alter @vy2[acmag]=1
  if $code = 2
    alter @ixc[acmag]=1
    alter @vxt[acmag]=1
  end
  ac dec 20 10 1g
  let tv = -v(vy)/v(vyfb)
  set voltage_plot = $curplot
  if $code = 2
    let ycl = -i(vxt)
    let yx = 1/v(xcore2.x) - ycl
    wrdata conveyor_x.dat yx ycl
  end
  alter @vy2[acmag]=0
  alter @ixc[acmag]=0
  alter @vxt[acmag]=0

  * current injection, and the conveyor Y port
  alter @iy2[acmag]=1
  if $code = 2
    alter @vyc[acmag]=1
  end
  ac dec 20 10 1g
  let iab = -i(vy2)
  let ti = -iab/(iab+1)
  let tv = {$voltage_plot}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  wrdata ota2_k{$code}0.dat t
  if $code = 2
    let yy = (v(ya)-v(yc))/100k/v(yc)
    wrdata conveyor_y.dat yy
  end
  alter @iy2[acmag]=0
  alter @vyc[acmag]=0

  * OTA3 loop
  alter @vz3[acmag]=1
  ac dec 20 10 1g
  let tv = -v(vz)/v(vzfb)
  set voltage_plot = $curplot
  alter @vz3[acmag]=0
  alter @iz3[acmag]=1
  ac dec 20 10 1g
  let iab = -i(vz3)
  let ti = -iab/(iab+1)
  let tv = {$voltage_plot}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  wrdata ota3_k{$code}0.dat t
  alter @iz3[acmag]=0

  * vref node, t = Y_m/Y_b = -v(vref)/v(vrefm)
  alter @cr[capacitance]=1e-18
  alter @vr[acmag]=1
  ac dec 20 10 1g
  let t = -v(vref)/v(vrefm)
  wrdata vref_k{$code}0.dat t
  alter @vr[acmag]=0
end
.endc
.end
