* ----------------------------------------------------------------------------
* ota_dual.sp   sliced weak-inversion pair with two opposite outputs
* ----------------------------------------------------------------------------
* OTA4 of the CCCS. Out of the block into outp flows (I1 - I2)/2 and into
* outn (I2 - I1)/2, where I1 is the branch of inp. Both outputs idle at a
* balanced source and sink, so they load the filter outputs only through
* their drain conductances.
*
* The pair is fifteen unit pairs in binary groups, and select bit s_i joins
* group i to the tail. The tail carries code x I_unit, so every enabled unit
* runs at the same current and beta follows the code exactly. One pair sized
* for k = 100 loses 6% of g_m/I there to moderate inversion and fails the
* tuning ratio.

.subckt ota_dual inp inn outp outn ib s3 s2 s1 s0 vdd vss

* tail, twelve times the reference
* The reference carries a twelfth of the tail, code x 25 nA, which keeps the
* select branches small enough to be steered rather than opened.
XMN0  ib   ib   vss  vss sg13_hv_nmos w=1.35u l=8u  ; code x 25 nA diode
XMN1_1  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u  ; twelve tail units
XMN1_2  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_3  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_4  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_5  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_6  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_7  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_8  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_9  tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_10 tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_11 tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u
XMN1_12 tail ib   vss  vss sg13_hv_nmos w=1.35u l=8u

* off-group bleeds
* An open group's sources rose to 1.1 V against a tail near 0.7 V, and their
* charge reached the tail at the next switch-on. Each bleed holds its group's
* sources where the pair carries it, about 0.16 V to 0.19 V above the on-level
* at tt rather than 0.4 V. A few tens of millivolts would take a bleed near
* the group's own current, since the pair's current falls tenfold every
* 85 mV. At 1/56 of the diode current each draws 0.9 nA at code 2 and 4.4 nA
* at code 10, and an off group's pair adds that much to beta.
XBL0  g0   ib   vss  vss sg13_hv_nmos w=0.3u  l=100u ; group 0 bleed
XBL1  g1   ib   vss  vss sg13_hv_nmos w=0.3u  l=100u ; group 1 bleed
XBL2  g2   ib   vss  vss sg13_hv_nmos w=0.3u  l=100u ; group 2 bleed
XBL3  g3   ib   vss  vss sg13_hv_nmos w=0.3u  l=100u ; group 3 bleed

* group 0, 1 unit
XS1   g0   s0   tail vss sg13_hv_nmos w=2u  l=0.5u  ; unit switch, 10 kOhm on
XA1   d1   inp  g0   vss sg13_hv_nmos w=14u l=0.7u  ; W/L 20, IC 0.04, 9.8 um2 for matching
XB1   d2   inn  g0   vss sg13_hv_nmos w=14u l=0.7u

* group 1, 2 units
XS2   g1   s1   tail vss sg13_hv_nmos w=2u  l=0.5u
XA2   d1   inp  g1   vss sg13_hv_nmos w=14u l=0.7u
XB2   d2   inn  g1   vss sg13_hv_nmos w=14u l=0.7u
XS3   g1   s1   tail vss sg13_hv_nmos w=2u  l=0.5u
XA3   d1   inp  g1   vss sg13_hv_nmos w=14u l=0.7u
XB3   d2   inn  g1   vss sg13_hv_nmos w=14u l=0.7u

* group 2, 4 units
XS4   g2   s2   tail vss sg13_hv_nmos w=2u  l=0.5u
XA4   d1   inp  g2   vss sg13_hv_nmos w=14u l=0.7u
XB4   d2   inn  g2   vss sg13_hv_nmos w=14u l=0.7u
XS5   g2   s2   tail vss sg13_hv_nmos w=2u  l=0.5u
XA5   d1   inp  g2   vss sg13_hv_nmos w=14u l=0.7u
XB5   d2   inn  g2   vss sg13_hv_nmos w=14u l=0.7u
XS6   g2   s2   tail vss sg13_hv_nmos w=2u  l=0.5u
XA6   d1   inp  g2   vss sg13_hv_nmos w=14u l=0.7u
XB6   d2   inn  g2   vss sg13_hv_nmos w=14u l=0.7u
XS7   g2   s2   tail vss sg13_hv_nmos w=2u  l=0.5u
XA7   d1   inp  g2   vss sg13_hv_nmos w=14u l=0.7u
XB7   d2   inn  g2   vss sg13_hv_nmos w=14u l=0.7u

* group 3, 8 units
XS8   g3   s3   tail vss sg13_hv_nmos w=2u  l=0.5u
XA8   d1   inp  g3   vss sg13_hv_nmos w=14u l=0.7u
XB8   d2   inn  g3   vss sg13_hv_nmos w=14u l=0.7u
XS9   g3   s3   tail vss sg13_hv_nmos w=2u  l=0.5u
XA9   d1   inp  g3   vss sg13_hv_nmos w=14u l=0.7u
XB9   d2   inn  g3   vss sg13_hv_nmos w=14u l=0.7u
XS10  g3   s3   tail vss sg13_hv_nmos w=2u  l=0.5u
XA10  d1   inp  g3   vss sg13_hv_nmos w=14u l=0.7u
XB10  d2   inn  g3   vss sg13_hv_nmos w=14u l=0.7u
XS11  g3   s3   tail vss sg13_hv_nmos w=2u  l=0.5u
XA11  d1   inp  g3   vss sg13_hv_nmos w=14u l=0.7u
XB11  d2   inn  g3   vss sg13_hv_nmos w=14u l=0.7u
XS12  g3   s3   tail vss sg13_hv_nmos w=2u  l=0.5u
XA12  d1   inp  g3   vss sg13_hv_nmos w=14u l=0.7u
XB12  d2   inn  g3   vss sg13_hv_nmos w=14u l=0.7u
XS13  g3   s3   tail vss sg13_hv_nmos w=2u  l=0.5u
XA13  d1   inp  g3   vss sg13_hv_nmos w=14u l=0.7u
XB13  d2   inn  g3   vss sg13_hv_nmos w=14u l=0.7u
XS14  g3   s3   tail vss sg13_hv_nmos w=2u  l=0.5u
XA14  d1   inp  g3   vss sg13_hv_nmos w=14u l=0.7u
XB14  d2   inn  g3   vss sg13_hv_nmos w=14u l=0.7u
XS15  g3   s3   tail vss sg13_hv_nmos w=2u  l=0.5u
XA15  d1   inp  g3   vss sg13_hv_nmos w=14u l=0.7u
XB15  d2   inn  g3   vss sg13_hv_nmos w=14u l=0.7u

* branch diodes, two units each
XMP1a d1   d1   vdd  vdd sg13_hv_pmos w=24u l=4u   ; I1 diode, unit a
XMP1b d1   d1   vdd  vdd sg13_hv_pmos w=24u l=4u   ; I1 diode, unit b
XMP2a d2   d2   vdd  vdd sg13_hv_pmos w=24u l=4u   ; I2 diode, unit a
XMP2b d2   d2   vdd  vdd sg13_hv_pmos w=24u l=4u   ; I2 diode, unit b

* half-current copies
* Wide units stay near moderate inversion, so beta follows the code.
XMP3  outp d1   vdd  vdd sg13_hv_pmos w=24u l=4u   ; I1/2 into outp
XMP4  outn d2   vdd  vdd sg13_hv_pmos w=24u l=4u   ; I2/2 into outn
XMP5  n2   d2   vdd  vdd sg13_hv_pmos w=24u l=4u   ; I2/2 for the outp sink
XMP6  n1   d1   vdd  vdd sg13_hv_pmos w=24u l=4u   ; I1/2 for the outn sink

* sinks
XMN2  n2   n2   vss  vss sg13_hv_nmos w=24u l=4u   ; I2/2 diode
XMN3  outp n2   vss  vss sg13_hv_nmos w=24u l=4u   ; I2/2 out of outp
XMN4  n1   n1   vss  vss sg13_hv_nmos w=24u l=4u   ; I1/2 diode
XMN5  outn n1   vss  vss sg13_hv_nmos w=24u l=4u   ; I1/2 out of outn

.ends ota_dual
