<!-- ------------------------------------------------------------------------
     step_timeout.md   step bench timed out in CI
     ------------------------------------------------------------------------ -->

# Step bench timed out in CI

## 1 Failure

`.ci/run` on a clean clone of commit faa1208, with an empty HOME, ended with SIGNOFF FAIL for signoff/demkap.toml after 80 min 18 s. The step bench at slow had not finished within its time-out of 3 minutes, so step_settle and step_overshoot gave no value there. Every other item of the spec check passed but offset_k100 and corner_k100_mismatch, which are pending and read 76.99 mV and 350.9 Hz as in run E5, and the commit changed only documents. The run before it, on commit 15e57cf, passed in 29 min 21 s.

## 2 Cause

The time-out was set against a settled step run of about 15 s, as its comment said, to stop a transient that rings after a passivity break, which once ran for 27 CPU minutes. The settled run has since grown, and which change made it grow was not measured. `signoff sim signoff/demkap.toml step --corner slow --samples 0` alone on the same clone, with the core extracted, took 1 min 55 s and gave 1.355 ms of settling. In CI the bench shares the cores with the other runs of the sign-off, and the whole CI run took 80 minutes against 29 minutes for the run before it, whose circuits and benches were the same. The retune runs at slow took 13 minutes of their 15 in the same run.

## 3 Fix

The step bench's time-out is 10 minutes, five times the run alone and still well short of the ringing run. The retune bench's is 30 minutes, the sign-off's default. No bench, circuit or limit changed. `.ci/run` on a clean clone of commit 663e60a then passed in 62 min 56 s with SIGNOFF OPEN on the two pending rows of before, and its step run at slow took 2 min 52 s and its retune runs at slow 9 minutes at most.
