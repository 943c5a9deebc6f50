<!-- ------------------------------------------------------------------------
     tuning_ratio.md   tuning ratio under 4.5 once the offset was removed
     ------------------------------------------------------------------------ -->

# Tuning ratio under 4.5 once the offset was removed

## 1 Failure

With the degenerated Z mirrors the fc bench at typical gave fc_ratio = 4.46 against the specification's 4.5, where the design before had given 4.55.

## 2 Cause

The multiplier alone was unchanged. A scratch AC deck of the multiplier with its bias tree, run during the design and not kept in the project, gave C_eq at codes 2 and 10 within 1.5% of the design before, and its phase at 300 Hz to 3 kHz within 0.2°. The design before had a systematic offset of 9.4 mV at k = 100 (offset bench, run S1), which lowered the feedback pair's G_m and raised α there and so pulled fc_k100 down by about 2%. Removing the offset removed that help. The true ratio is set by three losses. The damper's 8 pF is fixed, so it is 4% of C_eq at k = 20 and 0.8% at k = 100. The multiplier's own fixed part adds about 1.7%. The larger loss is phase. At the k = 20 corner, near 2.3 kHz, the r_x·C_L pole and the vz pole together lag about 5°, while at the k = 100 corner, near 500 Hz, the lag is near 1°. A lag acts as a conductance beside G_m, so it lowers fc_k20 by about 9% and fc_k100 by about 2%.

## 3 Attempts

Each ratio comes from `signoff sim signoff/demkap.toml fc --corner tt --samples 0` on the schematic, and each passivity figure from the loop bench at the fast corner at k = 100 unless a code is named. The first two passivity figures are the least over 1 kHz to 20 MHz, so the band above 20 kHz was no better.

| attempt | fc_ratio | least real part at fast, 20 kHz to 20 MHz | kept |
|---|---|---|---|
| I_0 from 70 nA to 84 nA, lower r_x | 4.509 | under 1.23 µS | no |
| C_e from 0.94 pF to 0.73 pF with R_e at 0.26 MΩ | 4.492 | under −1.40 µS | no |
| C_d from 8 pF to 5 pF | 4.500 | 2.06 µS | no |
| C_e in binary sections switched by the code | 4.588 | 1.0 µS at k = 50, Q of 6.1 at k = 20 | no |
| C_e as 0.19 pF fixed and 0.075 pF per code unit | 4.563 | 2.9 µS at k = 50, Q of 3.5 | yes |

## 4 Fix

The vz lag-lead only needs its full C_e where the output resonance is strong, and that resonance scales with g_m4, that is with the code. C_e is now a fixed 0.19 pF and 0.075 pF per code unit, switched by the select bits. At k = 20 the vz pole then sits near 150 kHz instead of 54 kHz, so its lag at the k = 20 corner nearly matches that at the k = 100 corner. The fixed part holds the quality factor of the output-node resonance at k = 20 under 4 at the fast corner. With the transconductor tails at 340 nA and the OTA4 units at 9.8 µm² the fc bench gave fc_ratio = 4.551 at typical.
