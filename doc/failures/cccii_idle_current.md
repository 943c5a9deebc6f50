<!-- ------------------------------------------------------------------------
     cccii_idle_current.md   conveyor idle current lost to the body effect
     ------------------------------------------------------------------------ -->

# Conveyor idle current lost to the body effect

## 1 Failure

The first class-AB conveyor set its output pair from a translinear loop of plain followers. The X nmos sits on the substrate while its loop partner did not see the same source voltage, so the body effect unbalanced the loop. The output pair idled at about 5 nA instead of I_0 = 60 nA (9%), which put r_x near 2 MΩ and the X pole near 8 kHz, far inside the 300 Hz to 3 kHz band.

## 2 Cause

A translinear loop holds the idle current only when every device in it sees the same threshold. The substrate nmos at X and the follower that drove it had different source-to-body voltages, and in weak inversion each 26 mV of threshold error changes the current by a factor of e^(1/n).

## 3 Fix

The loop now uses a replica of the X nmos (M1), whose source sits at the level of X, and a pmos level shift (M6) matched to the X pmos. The output pair now idles near I_0 whatever the body effect, though not at it, since X sits a few millivolts below the replica's source and M3 has half the Vds of M1. The schematic conveyor deck at typical gave an idle current of 58.7 nA, a_X of 0.82 and an X pole near 60 kHz. The cccii bench now prints a_X and r_x at every corner.
