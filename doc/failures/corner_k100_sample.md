<!-- ------------------------------------------------------------------------
     corner_k100_sample.md   one mismatch sample out of the k = 100 window
     ------------------------------------------------------------------------ -->

# One mismatch sample out of the k = 100 window

## 1 Failure

The modes changed the device list, so signoff drew the 30 mismatch samples again. In `signoff sim signoff/demkap.toml fc offset --corner tt` on this change's tree, sample 2 gave a corner of 350.9 Hz at k = 100 against the row's 375 Hz, and its output offset was 24.5 mV at k = 50 and 67.9 mV at k = 100. The other 29 samples span 400 Hz to 548 Hz. Before, the least of the former draw was 443.4 Hz (run E3). The offset sigma at k = 50 rose from 10.67 mV to 12.77 mV with the new draw, and the three-sigma bound at k = 100 from 59.5 mV to 77.0 mV.

## 2 Cause

Sample 2's offset at k = 100 is a small difference of large terms. An operating point of that sample at code 10 gave 67.9 mV. With the mismatch draw removed (mm_ok=0) from OTA4's tail units alone it gave −7.0 mV, from OTA4's bleeds alone 14.1 mV, and from the fixture's reference mirror alone 3.6 mV, while removing it from the bias tree, the section enables, the level shifters and the ready detector moved it only to 66.9 mV. Each of those removals shifts β or every bias current by a percent or so, so the offset at k = 100 of this sample depends steeply on β, as the offset_k100 attempts found ('each multiplier term doubles with beta'). OTA4's diode of 10.8 µm² has 1.7 times the threshold spread of the former 32 µm², which widens the spread of β.

## 3 Status

The row is on signoff/pending with its figure. Its cause is the offset at k = 100, which three recorded attempts show out of reach with this multiplier. No attempt on this row alone has been made yet. The first to try is OTA4's tail and diode at three times their length, which brings β's spread back to the former one at about 280 µm² more gate area.
