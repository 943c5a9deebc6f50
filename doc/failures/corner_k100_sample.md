<!-- ------------------------------------------------------------------------
     corner_k100_sample.md   one mismatch sample out of the k = 100 window
     ------------------------------------------------------------------------ -->

# One mismatch sample out of the k = 100 window

## 1 Failure

The modes changed the device list, so signoff drew the 30 mismatch samples again. In run E5, the sign-off in CI on commit 2d330a4, whose samples equal those of run E4 on commit 76af34a, sample 2 gave a corner of 350.9 Hz at k = 100 against the row's 375 Hz, and its output offset was 24.5 mV at k = 50 and 67.9 mV at k = 100. The other 29 samples span 461.5 Hz to 548.4 Hz. Before, the least of the former draw was 443.4 Hz (run E3). The offset sigma at k = 50 rose from 10.67 mV to 12.77 mV with the new draw, and the three-sigma bound at k = 100 from 59.5 mV to 77.0 mV.

## 2 Cause

The figures of this section and the next come from one-off decks, not kept, made from run E4's fc deck of tt sample 2 (`signoff run signoff/demkap.toml` on commit 76af34a). Each runs the operating point and the AC sweep at code 10 and reads the −3 dB point, which gives 358.1 Hz for sample 2 and 515.5 Hz without mismatch, against signoff's 350.9 Hz and 510.2 Hz from the same sweep. A change of size keeps the seed's sequence of draws, so each variant's sample 2 is the same draw scaled to its devices.

At the operating point of sample 2 and code 10, vz sits 8.7 mV below vref, and OTA4, whose gain from vz to the outputs grows with β, turns that and its own offset into the 67.9 mV across the outputs. The transconductor's feedback doublet then works 68 mV off its centre, and the corner follows its incremental g_m. The corner falls to 0.69 of its value without mismatch, close to the 0.66 that the model's feedback tanh with V_f = 102.2 mV gives at 68 mV (the datasheet, section 9, run E5). The offset itself is the one of offset_k100, which three recorded attempts show out of reach with this multiplier (doc/failures/offset_k100).

An earlier look at this sample removed the mismatch draw (mm_ok=0) block by block and found large moves from OTA4's tail units and bleeds. Such a removal changes the draws of the devices after it in the deck, so it gives no budget for one sample. The same removal on the transconductor's output join switch alone, which is off in service, moved sample 2's offset from 67.9 mV to 5.4 mV. Over 30 samples a budget by block still holds, since the changed draws are as random as the former ones. A change of size leaves the sequence as it is.

## 3 Attempts

Each attempt changes the transconductor alone, which is schematic and outside the drawn core. None was kept.

1. The four transconductor tails 15% stronger, 3.73 µm in place of 3.24 µm. Sample 2 gave 455.0 Hz with 57.5 mV of offset, but the corner without mismatch rose to 590.2 Hz, and the same rise would take corner_k50 at fast from 1103 Hz to about 1260 Hz, past its 1250 Hz.
2. Both doublets at 8 to 1 in place of 4 to 1, the small devices halved to 12 µm, with the tails 15% stronger to keep the centre g_m. Sample 2 gave 382.6 Hz, but its offset rose to 80.1 mV, since the smaller devices match worse. The corner without mismatch was not measured.
3. Both doublets near the maximally flat 13.7 to 1, 192 µm and 14 µm, with the tails and the loads 33% stronger so that the output common mode stays at 1.494 V. Sample 2 gave 431.7 Hz with 84.8 mV of offset, and the corner without mismatch fell to 303.8 Hz, below the row's 375 Hz. A wider doublet with the loads left as they were lowered the output common mode, to 1.44 V at 10 to 1 and 0.81 V at 12 to 1, which moved every corner.

## 4 Status

The row stays on signoff/pending with its figure from runs E4 and E5, 350.9 Hz against 375 Hz at sample 2. A wider feedback doublet trades the centre g_m for range, and the current that buys it back moves the output common mode and the corners, while the cause, the offset at k = 100, is out of reach with this multiplier. The next step is the transconductor resized as a whole, loads and common-mode feedback with it, in the margins work.
