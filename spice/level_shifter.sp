* ----------------------------------------------------------------------------
* level_shifter.sp   select bit from vddc to vdd, low without vddc
* ----------------------------------------------------------------------------
* A cross-coupled pmos pair without nmos feedback. With vddc absent both
* pull-downs are off, so both latch nodes rise to vdd and out = NOT a stays
* low. a leads b at power-up because MP1 is the stronger pull-up and b
* carries the heavier load.
*
* A latch left with a low when vddc drops is pulled back only by leakage,
* through MPL. That takes about 1 ms fast and hot, 85 ms at typical and
* several seconds slow and cold.

.subckt level_shifter in out vddc vdd vss

* input inverter, vddc domain
XMN0  inb  in   vss  vss  sg13_hv_nmos w=1u   l=0.5u  ; pulls inb down from vddc
XMP0  inb  in   vddc vddc sg13_hv_pmos w=2u   l=0.5u  ; weak at 1.08 V, twice the nmos

* pull-downs
XMN1  a    in   vss  vss  sg13_hv_nmos w=2u   l=0.5u  ; beats MP1 fourfold at 1.08 V
XMN2  b    inb  vss  vss  sg13_hv_nmos w=2u   l=0.5u  ; beats MP2 at 1.08 V

* cross-coupled pull-ups
XMP1  a    b    vdd  vdd  sg13_hv_pmos w=0.5u l=4u    ; stronger side, a leads at power-up
XMP2  b    a    vdd  vdd  sg13_hv_pmos w=0.5u l=8u    ; weaker side
XMPL  a    vdd  vdd  vdd  sg13_hv_pmos w=10u  l=0.5u  ; off, leaks a above the MN1 leakage

* output inverter, fast rise and slow fall
* At a code step the bits that rise switch their OTA4 groups on before
* those that fall open theirs. With 100 fF of load, gates, overlaps and
* wires, and 1 us input edges a
* falling output crosses the switches' 1.4 V 84 ns (ss, 3.0 V, 0 C) to
* 282 ns (ff) after a rising one. A tail with every group open for a moment
* collapsed to 0 V and surged through the next group to close (failure note
* 'Outputs kicked at a select code step').
* The long limiter's gate sits on vdd, not on a. On a, its 170 fF made a
* lag the vdd ramp by more than a threshold, and MP3 raised every select bit
* at power-up with vddc absent.
XMN3  out  a    lim  vss  sg13_hv_nmos w=1u   l=0.5u  ; fall switch, small gate on a
XMN4  lim  vdd  vss  vss  sg13_hv_nmos w=0.3u l=120u  ; fall limiter, 0.82 uA at tt
XMP3  out  a    vdd  vdd  sg13_hv_pmos w=2u   l=0.5u  ; s3 carries 57 fF of gate oxide

* b ballast
XCB   b    vss  cap_cmim w=3u l=3u                    ; 13 fF, slows b at power-up

* estimated wire loads
Cw_inb inb vss 2f
Cw_a   a   vss 2f
Cw_b   b   vss 2f
.ends level_shifter
