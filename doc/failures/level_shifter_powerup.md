<!-- ------------------------------------------------------------------------
     level_shifter_powerup.md   select bits high at power-up without vddc
     ------------------------------------------------------------------------ -->

# Select bits high at power-up without vddc

## 1 Failure

In run E4, `signoff run signoff/demkap.toml` on commit 76af34a, code_before_core read 15 at the three corners against its 0. With vdd up 1 ms before vddc, every level shifter drove its select bit high for a moment during the vdd ramp, so all four OTA4 groups and select branches switched on before the core supply was there. Every other row of the start-up benches was met.

## 2 Cause

The slow fall of the shifter's output, made for the retune kick (failure note 'Outputs kicked at a select code step'), came from a pull-down of 0.3 µm by 120 µm with its gate on the latch node a. Its gate, about 170 fF of oxide, loaded a, which the weak cross-coupled pmos charges. During the 10 µs vdd ramp a then lagged vdd by more than a pmos threshold, the output pmos turned on, and the weak pull-down could not hold the output low.

## 3 Fix

The output's pull-down is now a short switch of 1 µm by 0.5 µm with its gate on a, in series with the same long device as a limiter whose gate is on vdd. a carries the small gate it had before the retune work, and the fall keeps its current, 0.82 µA at tt with the output at 1.65 V. `signoff sim signoff/demkap.toml startup_late_core --samples 0` at tt, slow and fast, one corner a call on the working tree before commit 2d330a4, with the core extracted, gave code_before_core 0 at each, with start-up times of 1.217 ms, 1.194 ms and 1.164 ms. The retune bench at tt by the same command gave a kick of 3.69 mV, against 3.59 mV in run E4.

## 4 What the fix cost

With a no longer slowed by the limiter's gate, a falling bit follows a rising one more closely. In a one-off deck of one shifter, not kept, with 100 fF of load and 1 µs input edges through 1 kΩ, a falling output crossed 1.4 V 122 ns, 84 ns and 282 ns after a rising one at tt, slow and fast, against 198 ns, 190 ns and 335 ns with the shifter of commit 76af34a. The order of the switches holds at every corner, and the kick at slow rose from 3.85 mV (the one-off `signoff sim` of attempt 2 in the failure note 'Outputs kicked at a select code step', extracted core) to 4.13 mV (run E5, extracted core), within the row's 5 mV.
