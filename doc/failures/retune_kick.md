<!-- ------------------------------------------------------------------------
     retune_kick.md   outputs kicked at a select code step
     ------------------------------------------------------------------------ -->

# Outputs kicked at a select code step

## 1 Failure

At dc5efc2 a code step while the filter ran moved the outputs by tens of millivolts (5 to 10 gave +66.3 mV and −32.7 mV at tt), or stopped ngspice. The retune row asks for a kick of at most 5 mV at the three corners, designed to 2 mV. The kick is the largest deviation of the differential output from the first-order path between its settled values before and after a step, within 300 µs of it.

## 2 Causes

Each figure below comes from a one-off `signoff sim signoff/demkap.toml retune --samples 0 --schematic` at the corner named, on a copy of this change's tree with the variant named. These copies were not kept. Once the deck starts at code 0 (section 3, attempt 2), the figures are of the final deck.

1. A select branch opened at its drain rose to vdd. At its next switch-on its channel and drain charge surged into ib4, which rose from 0.68 V to 1.24 V, and the outputs moved by −75 mV and +284 mV within a microsecond (tt, with the numerical stop of the failure note 'Transients stopped at a select code edge' avoided by a slower shifter output and 50 fF on each branch drain).
2. An OTA4 group opened at its source rose to about 1.1 V, and at its next switch-on its sources fell about 0.4 V. Their charge reaches vz and vref through the pair's gate overlap, and vz, the smaller node, dips more, so OTA4 sees a differential input for about 2 µs.
3. While every falling bit opened its group before the rising bits closed theirs, OTA4's tail was open for a moment and fell to 0 V.
4. A C_e section's plate floated from the operating point and was pulled to 0 V at its first switch-on.

## 3 Attempts

1. The select branches steer between ib4 and a dump diode, with a 25 nA unit, so no branch drain moves by more than about 0.1 V and the power at code 5 stays as it was. Each OTA4 group has a bleed of 1/56 of the diode current, which holds its sources 0.16 V to 0.19 V above the on-level instead of 0.4 V. Every C_e section is on at code 0. The kick fell to 6.26 mV at tt, from the deck's first version, which started at code 2 with floating plates. Without the bleeds the steps that switch groups on gave 11.1 mV and 13.0 mV.
2. The level shifters rise within 30 ns and fall slowly, so at every code step the rising bits close their groups before the falling bits open theirs. The deck now starts at code 0, as demkap_ctrl's hold does. With a fall of about 200 ns the kick fell to 4.04 mV at tt, 3.24 mV at slow and 6.73 mV at fast on the schematic, and to 3.77 mV, 2.56 mV and 4.92 mV on the extracted core (`signoff sim signoff/demkap.toml retune --corner tt,slow,fast --samples 0`). That fall still crossed the switches' 1.4 V up to 31 ns before a rise at slow, so it then took about 0.5 µs and crossed at least 0.19 µs after a rise at every corner. The limiter of the failure note 'Select bits high at power-up without vddc' later cut that to 84 ns at slow. On the extracted core at 0 mV of input that gave 3.60 mV, 3.85 mV and 4.53 mV.
3. Variants aimed at the rest, none kept. Section switches of 0.5 µm with slow enables gave 5.32 mV at tt and 7.76 mV at fast. A vref bypass of 0.5 pF, 1 pF or 10 pF in place of 2 pF gave 8.49 mV, 5.89 mV and 5.47 mV at tt, and an ideal vref 4.80 mV. Bleeds twice and four times as strong gave 7.12 mV at fast and 4.56 mV at tt, and group switches of 0.5 µm by 4 µm 7.80 mV at fast. A DC offset of +1 mV or −0.4 mV at OTA4's input gave 4.38 mV and 3.94 mV at tt, so the filter's own offset shift is not the cause.

## 4 Where the rest comes from

At fast, with every OTA4 group kept on, the kick was 4.02 mV, and 3.84 mV with the C_e sections fixed as well, so about a third of it comes from the group switching and the rest comes with the tail step itself, which moves every group's sources. Keeping every group on would remove the group part, but the tuning ratio then fell from 4.556 to 4.505 on the schematic at tt (`signoff sim signoff/demkap.toml fc --corner tt --samples 0 --schematic`, same copies), too close to its 4.5 on the extracted core. In run E5, the sign-off in CI on commit 2d330a4, whose shifters limit their fall from vdd (failure note 'Select bits high at power-up without vddc'), the kick was 3.69 mV at tt, 4.13 mV at slow and 4.50 mV at fast. The row is met at the three corners on the extracted core, with about 10% of margin at fast, but the 2 mV design aim is not, and it stands on signoff/pending. A slower move of the group sources, over tens of microseconds, is the next step, and it needs a current-starved gate drive for each group.

## 5 Schematic view

In run V3, `make schematic-view` on commit 2d330a4 with the core as schematic, the kick was 4.17 mV at tt, 3.73 mV at slow and 7.00 mV at fast at 0 mV of input, and the run at tt with 20 mV of input stopped at 6.45 ms with 'timestep too small' on the fixture's node dref, at the 10 to 2 step. The row therefore failed in that view, not measured. The core's schematic carries no wiring, while the extracted core adds about 1.7 pF of it, and the same view gave 6.73 mV at fast before the shifters' fall was slowed (section 3). The sign-off judges the extracted core, where the row is met, and the miss of the schematic view stands on signoff/pending. The stop is of the kind in the failure note 'Transients stopped at a select code edge' and is not fixed.
