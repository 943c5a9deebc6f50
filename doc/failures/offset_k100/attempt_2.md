<!-- ------------------------------------------------------------------------
     attempt_2.md   offset at k = 100, second recorded attempt
     ------------------------------------------------------------------------ -->

# Offset at k = 100, attempt 2

## 1 Change

The OTA4 unit pairs grew from 5 µm² (10 µm by 0.5 µm) to 9.8 µm² (14 µm by 0.7 µm) at the same W/L, which halves the variance of OTA4's input offset. The attempt was measured on commit 05223d9 with spice/ota_dual.sp of commit 80af9e0, that is with the larger units alone. Commit 80af9e0 keeps them and also raises the transconductor tails from 330 nA to 340 nA.

## 2 Figure

The figure was taken with `signoff sim signoff/demkap.toml offset --corner tt` on that design, on the schematic over 30 seeds. The figures below come from that command run again for this note, in a copy of the project's files made with `git archive`, because the runs behind the figures first recorded here were not kept. Each run repeated the figure first recorded to its last digit. signoff's table of the run is given below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sigma of the untrimmed differential output offset at k = 50 | at most 20 | 11.213 | mV | tt, sigma of 30 samples | 11.213 | 11.213 | met on the schematic |
| offset_sigma_stretch | at most 10 | 11.213 | mV | tt, sigma of 30 samples | 11.213 | 11.213 | missed on the schematic (stretch) |
| three sigma of the differential output offset at k = 100, inside the window where C_eq holds | at most 25 | 60.537 | mV | tt, 3sigma of 30 samples | -46.116 | 60.537 | missed on the schematic |

Three sigma at k = 100 is 60.54 mV and the sigma at k = 50 is 11.21 mV. `signoff sim signoff/demkap.toml loop --corner fast --samples 0` on the same copy gave the least real part of the output-node admittance at k = 100 as 3.43 µS, so the change was kept. The same offset command on commit 80af9e0 itself, with the raised tails, gives 58.65 mV at k = 100 and 10.88 mV at k = 50.
