<!-- ------------------------------------------------------------------------
     startup_cosim.md   start-up benches voided at the code step
     ------------------------------------------------------------------------ -->

# Start-up benches voided at the code step

## 1 Failure

At the crossing of the fast process with 70 °C, 3.0 V and slow passives, the co-simulated start-up bench stopped with 'time reversal (0.00010845->0.0001080024255) in Icarus Shim VPI', and the run gave no figure. The same stop was later seen at two slow crossings and once at typical, always at the step of the select code from 0 to 5.

## 2 Cause

Two effects met at the code step.

1. Icarus only runs forward, over steps that ngspice has already accepted. When a logic output changed inside such a step by more than the shim's 1 ns delay before its end, ngspice redid the step up to the output. Where that shorter step then failed its truncation check, the retry started before the time Icarus had reached, which is the time reversal.
2. The select switches turn on from a state in which ib4 carries no current and the branch drains sit at vdd. With a 2 ns code edge, the level shifter flip and the switch turn-on fell into one step, and at some corners Newton failed down to the least step even with a plain PWL code source and no co-simulation.

## 3 Fix

The logic's outputs reach the analog side 1 µs after the clock edge, with 1 µs code edges, and the start-up decks run with tmax = 1 µs. No step is then redone past an Icarus event. abstol is 1e-14 in these decks, far below the 25 nA bias unit. The code now crosses the level shifters' threshold about 1.5 µs later than before, which makes startup_ms later by the same amount, the conservative direction. A smaller tmax alone (0.25 µs), rshunt, gmin, itl4, KLU and trapezoidal integration did not remove the stop. After the fix the three start-up benches gave a figure at the three corners and at the seven crossings of run C1. The crossings record now keeps a later run.
