* ----------------------------------------------------------------------------
* damper.sp   series rppd and cap_cmim across the filter outputs
* ----------------------------------------------------------------------------
* Holds the real part of the output-node admittance positive above the
* multiplier's slow poles. R_d C_d puts its corner near 400 kHz, where the
* node resonates with the multiplier's lagging admittance at k = 100. Below
* 100 kHz it is almost a pure C_d, which adds to C_eq at every code, so a
* larger C_d pulls the tuning ratio under 4.5.

.subckt damper t1 t2 vss
XRD   t1  m   vss rppd w=2u l=380u                 ; 190 squares, about 50 kOhm
XCD   m   t2  cap_cmim w=73u l=73u             ; about 8 pF
.ends damper
