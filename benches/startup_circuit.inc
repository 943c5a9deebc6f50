* ----------------------------------------------------------------------------
* startup_circuit.inc   filter and demkap_ctrl for the start-up decks
* ----------------------------------------------------------------------------
* Each deck sets ramp, t_ramp, t_core and t_reset, and the power-down deck
* also t_pd, t_pd_length and t_pd2. Each runs one transient, because the
* co-simulation cannot restart after a reset.
.include spice/multiplier.sp
.include spice/demkap.sp
.include benches/fixture.inc
.include benches/control_fixture.inc

* filter
Xdut  vdd vddc 0 ibias inp inn outp outn k3 k2 k1 k0 pd ready demkap

* inputs at the common mode, following vdd as the limiting amplifier's would
Bsp   sp 0 v=vcm*min(time/t_ramp, 1)
Vsn   sn sp 0

* power-down, 1.2 V domain, high from t_pd for t_pd_length and from t_pd2
* The defaults lie past every run, so pd stays low unless a deck sets them.
.param t_pd=1 t_pd_length=100u t_pd2=2
Vpd   pds 0 pwl(0 0 {t_pd} 0 {t_pd+1u} {vddc} {t_pd+t_pd_length} {vddc}
+               {t_pd+t_pd_length+1u} 0 {t_pd2} 0 {t_pd2+1u} {vddc})
Rpd   pds pd 1k

* acquire held low
Vacq  acquire 0 0

* feedback stage on the outputs
Xload outp outn vload feedback_stage
