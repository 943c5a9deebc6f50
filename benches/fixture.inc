* ----------------------------------------------------------------------------
* fixture.inc   bench supplies, sources and the feedback-stage load
* ----------------------------------------------------------------------------
* The load and the sources run from supplies of their own, so demkap's vdd
* and vddc pins carry demkap alone. Decks drive sp and sn, which reach inp
* and inn through 50 kOhm, and place the feedback stage on the nets it loads.

.param vcm=1.5 b3=0 b2=1 b1=0 b0=1
.param ramp=0 t_ramp=10u t_core=0 t_core_ramp=10u

* supplies, flat unless a deck sets ramp=1
Vdd   vdd   0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
* The 1 ns keeps the time points rising when t_core is 0.
Vddc  vddc  0 pwl(0 {vddc*(1-ramp)} {t_core+1n} {vddc*(1-ramp)}
+                 {t_core+1n+t_core_ramp} {vddc})
Vload vload 0 3.3

* PTAT reference, 100 nA at 27 C, sunk from the bias tree by a mirror
* A transistor sink, as the receiver's is, so that an opened reference pin
* in power-down takes the copy into triode with no current. An ideal
* source would force its current into the open node. The PTAT current
* follows the vdd ramp, as the receiver's reference would.
Bref  vload dref i=100n*(temper+273.15)/300.15
+     *(ramp > 0.5 ? min(time/t_ramp, 1) : 1)
XMRD  dref  dref 0 0 sg13_hv_nmos w=2u l=40u
XMRC  ibias dref 0 0 sg13_hv_nmos w=2u l=40u

* 50 kOhm sources
Rsp   sp inp 50k
Rsn   sn inn 50k

* feedback stage, hv nmos pair with a 10 uA tail
.subckt feedback_stage inp inn vload
XML1  lp  inp  tail 0 sg13_hv_nmos w=20u l=1u
XML2  ln  inn  tail 0 sg13_hv_nmos w=20u l=1u
Itail tail 0 10u
RL1   vload lp 100k
RL2   vload ln 100k
.ends feedback_stage
