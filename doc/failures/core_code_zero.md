<!-- ------------------------------------------------------------------------
     core_code_zero.md   conveyor benches lost their operating point
     ------------------------------------------------------------------------ -->

# Conveyor benches lost their operating point

## 1 Failure

Once the conveyor benches instantiated the whole core instead of the conveyor alone, the conveyor bench printed r_x = 8129 kΩ and a_X = 95.6 at the slow corner, and the local loop bench found no crossing of OTA3's loop gain there. Both had passed at slow before.

## 2 Cause

Both benches ran the core at code 0. The open select switches then leave the C_e sections of the lag-lead and OTA4's group sources connected only through off transistors and capacitors. At 0 °C their leakage is too small to fix those nodes, and ngspice's operating point failed through gmin and source stepping and fell back to a transient one, which left the conveyor in a wrong state.

## 3 Fix

Both benches now run their core at code 5, the bias tree's select bits at vdd, with the core's outputs held at 1.5 V by sources. The conveyor then sees OTA4 and the lag-lead as in the filter. The conveyor bench gave a_X = 0.823, 0.826 and 0.827 and r_x = 298.5 kΩ, 282.0 kΩ and 266.9 kΩ at slow, typical and fast on the schematic core, the figures of the conveyor alone before.
