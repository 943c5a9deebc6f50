<!-- ------------------------------------------------------------------------
     reference_sink_op.md   operating point lost behind the reference sink
     ------------------------------------------------------------------------ -->

# Operating point lost behind the reference sink

## 1 Failure

Once the fixture's reference became a transistor mirror fed from the PTAT current, and demkap's pin a pmos switch in front of the reference diodes, the fc bench gave no corner at k = 100 in 9 of 30 mismatch samples of a trial `signoff run signoff/demkap.toml` on this change's tree, and in 7 of 30 after a change of the device list. The offset bench lost its operating point in 2 and 3 samples. In sample 4 of the first the outputs sat at 0.61 V and 2.91 V and vref at 2.76 V, and the differential gain at 1 Hz was 0.19.

## 2 Cause

ngspice's operating point at code 10 ran out of its 100 Newton iterations in gmin and source stepping and fell back to a transient one, which ended in a wrong state. The same sample converged at once with an ideal current source into the pin. It also converged with the switch shorted or widened in one sample and not in another, so neither is the cause.

## 3 Fix

[spice] in signoff/parts/filter.toml allows 1000 iterations (itl1 and itl2), and sample 2 of the second trial converged in dynamic gmin stepping with them. The bench keeps the transistor sink, which the power-down rows need.
