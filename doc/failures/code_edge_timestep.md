<!-- ------------------------------------------------------------------------
     code_edge_timestep.md   transients stopped at a select code edge
     ------------------------------------------------------------------------ -->

# Transients stopped at a select code edge

## 1 Failure

The first retune deck stepped the select pins through 1 kΩ with 1 µs edges while the filter ran. ngspice stopped at one edge or another with 'timestep too small', naming the reference node (ibias, later the fixture's dref), at each corner and with each design variant tried. Which edge failed changed with every small change of the circuit or of the options. The same stop on node ibias had been seen at dc5efc2 on code changes at 1 µs and 10 µs edges.

## 2 Cause

The node that ngspice names is not the cause. With the reference fixed by a voltage source the stop moved to the next node of the netlist, and with ideal select sources in place of the level shifters no run stopped. Two things combined. The select pins carried only the shifters' gates behind the 1 kΩ driver, so each pin was a node of a few femtofarads. And ngspice's default charge tolerance, chgtol = 1e-14 C, is larger than the charge of most nodes here, so the step control let a shifter's flip through in steps that Newton then could not close. Neither abstol nor vntol, gmin, rshunt, itl4 = 200, reltol = 1e-3, the sparse solver or trapezoidal integration removed the stop at every corner.

## 3 Fix

demkap now carries an estimated 20 fF of route on each select pin and on pd, and the decks that step codes while the filter runs (retune, acquisition, power-down) set chgtol = 1e-18 with abstol = 1e-14. With both, every retune run at the three corners reached its end on the schematic and on the extracted core. A smaller tmax (0.2 µs) or trtol = 1 also got through the failing edge, at a higher cost in run time.
