* ----------------------------------------------------------------------------
* ota.sp   weak-inversion pair with a fast mirror load
* ----------------------------------------------------------------------------
* OTA3. With out tied to inn it is a conductance of I_B3/(2 n V_T) at vz.

.subckt ota inp inn out ib vdd vss

* tail
XMN0  ib  ib  vss vss sg13_hv_nmos w=1u  l=40u   ; I_B3 diode, long for matching
XMN1  tail ib vss vss sg13_hv_nmos w=1u  l=40u   ; I_B3 tail

* input pair
XM1   d1  inp tail vss sg13_hv_nmos w=16u l=4u   ; 64 um2, 1.2 mV pair offset
XM2   out inn tail vss sg13_hv_nmos w=16u l=4u   ; 64 um2, 1.2 mV pair offset

* mirror load
XMP1  d1  d1  vdd vdd sg13_hv_pmos w=4u  l=8u    ; 32 um2, pole near 400 kHz
XMP2  out d1  vdd vdd sg13_hv_pmos w=4u  l=8u    ; 32 um2, pole near 400 kHz

.ends ota
