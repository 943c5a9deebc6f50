* ----------------------------------------------------------------------------
* loop.sp   filter and CMFB loop gains, output node admittance
* ----------------------------------------------------------------------------
* The loops are broken in demkap_open. The feedback pair's gates draw no
* current, so a voltage injection gives the differential loop gain. The CMFB
* wire is broken with a voltage and a current injection together, because the
* CMFB output is not a low impedance beside the load gates.
.include spice/multiplier.sp
.include spice/demkap.sp
.include benches/fixture.inc
.include benches/select.inc

* filter with both loops open
Xdut  vdd vddc 0 ibias inp inn outp outn fbp fbn vcmfb vcmfb_tc
+     k3 k2 k1 k0 pd ready demkap_open

* inputs at the common mode
Vsp   sp 0 {vcm}
Vsn   sn 0 {vcm}

* feedback stage on the outputs
Xload outp outn vload feedback_stage

* differential break
Vfp   fbp outp dc 0 ac 0
Vfn   fbn outn dc 0 ac 0

* CMFB break, transconductor side positive
Vcm   vcmfb_tc vcmfb dc 0 ac 0
Icm   0 vcmfb_tc dc 0 ac 0

* passivity drive, into outp and out of outn
Ipas  outn outp dc 0 ac 0

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save outp outn fbp fbn vcmfb vcmfb_tc vcm#branch

* differential loop, t = -vod / vfb, and the output node admittance
* The admittance run shares each code's reset with its loop run.
foreach code 2 5 10
  if $code = 2
    alterparam b3=0
    alterparam b2=0
    alterparam b1=1
    alterparam b0=0
  end
  if $code = 5
    alterparam b3=0
    alterparam b2=1
    alterparam b1=0
    alterparam b0=1
  end
  if $code = 10
    alterparam b3=1
    alterparam b2=0
    alterparam b1=1
    alterparam b0=0
  end
  reset
  alter @vfp[acmag]=0.5
  alter @vfn[acmag]=0.5
  alter @vfn[acphase]=180
  ac dec 20 10 10meg
  let t = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
  wrdata loop_k{$code}0.dat t
  alter @vfp[acmag]=0
  alter @vfn[acmag]=0

  * admittance, loops closed by the bench's 0 V breaks
  * The sweep runs past 20 MHz so that a peak of |Z| near the top shows
  * its far side.
  alter @ipas[acmag]=1
  ac dec 20 1k 100meg
  let vd = v(outp)-v(outn)
  let it = vd*0+1
  wrdata passivity_k{$code}0.dat it vd
  alter @ipas[acmag]=0
end

* CMFB loop at k = 50
alterparam b3=0
alterparam b2=1
alterparam b1=0
alterparam b0=1
reset
alter @vcm[acmag]=1
ac dec 20 10 100meg
let tv = -v(vcmfb)/v(vcmfb_tc)
set voltage_plot = $curplot
alter @vcm[acmag]=0
alter @icm[acmag]=1
ac dec 20 10 100meg
let iab = -i(vcm)
let ti = -iab/(iab+1)
let tv = {$voltage_plot}.tv
let t = (tv*ti-1)/(tv+ti+2)
wrdata loop_cmfb.dat t
.endc
.end
