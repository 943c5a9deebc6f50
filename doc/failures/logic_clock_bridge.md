<!-- ------------------------------------------------------------------------
     logic_clock_bridge.md   logic co-simulation ended past its stop time
     ------------------------------------------------------------------------ -->

# Logic co-simulation ended past its stop time

## 1 Failure

While the logic bench was built, its co-simulation copied the d_osc clock to the analog side through a dac_bridge so that the record held it. ngspice then stopped with 'Timestep too small' one step past the stop time, at most of the stop times tried from 268 µs to 290 µs, in trial runs not kept. Without that copy no stop time from 200 µs to 290 µs failed.

## 2 Cause

The bridge put two analog edges a period, 100 ns apart, into a run whose other nodes move over microseconds. The failure lay past the end of the record, but tb/logic.py voids any run with such a line.

## 3 Fix

The clock stays in the event domain and is not recorded. tb/logic.py takes its phase, rising edges 50 ns past each 100 ns, as a constant of tb/logic_cosim.sp, and the bench's stimulus check confirms every input edge against its schedule.
