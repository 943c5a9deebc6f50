<!-- ------------------------------------------------------------------------
     level_shifter_powerup.md   select bits high at power-up without vddc
     ------------------------------------------------------------------------ -->

# Select bits high at power-up without vddc

## 1 Failure

In run E4, `signoff run signoff/demkap.toml` on commit 76af34a, code_before_core read 15 at the three corners against its 0. With vdd up 1 ms before vddc, every level shifter drove its select bit high for a moment during the vdd ramp, so all four OTA4 groups and select branches switched on before the core supply was there. Every other row of the start-up benches was met.

## 2 Cause

The slow fall of the shifter's output, made for the retune kick (failure note 'Outputs kicked at a select code step'), came from a pull-down of 0.3 µm by 120 µm with its gate on the latch node a. Its gate, about 180 fF, loaded a, which the weak cross-coupled pmos charges. During the 10 µs vdd ramp a then lagged vdd by more than a pmos threshold, the output pmos turned on, and the weak pull-down could not hold the output low.

## 3 Fix

The output's pull-down is now a short switch of 1 µm by 0.5 µm with its gate on a, in series with the same long device as a limiter whose gate is on vdd. a carries the small gate it had before the retune work, and the fall keeps its current of about 0.5 µA. `signoff sim signoff/demkap.toml startup_late_core --samples 0` at tt, slow and fast, one corner a call, gave code_before_core 0 at each, with start-up times of 1.217 ms, 1.194 ms and 1.164 ms. The retune bench at tt by the same command gave a kick of 3.69 mV, against 3.59 mV in run E4.
