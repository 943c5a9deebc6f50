<!-- ------------------------------------------------------------------------
     attempt_3.md   offset at k = 100, third recorded attempt
     ------------------------------------------------------------------------ -->

# Offset at k = 100, attempt 3

## 1 Change

On top of attempt 2, the nmos Z mirror, the largest single term of the conveyor, grew from 8 µm² (8 µm by 1 µm) to 18 µm² (12 µm by 1.5 µm). No commit holds this design, since the change was not kept. It is the design of attempt 2, commit 05223d9 with spice/ota_dual.sp of commit 80af9e0, with these two lines in spice/cccii.sp.

```
XMNZ0 d4  d4  sn0 vss sg13_hv_nmos w=12u l=1.5u
XMNZ1 z   d4  sn1 vss sg13_hv_nmos w=12u l=1.5u
```

## 2 Figure

The figure was taken with `signoff sim signoff/demkap.toml offset --corner tt` on that design, on the schematic over 30 seeds. The figures below come from that command run again for this note, in a copy of the project's files made with `git archive`, because the runs behind the figures first recorded here were not kept. Each run repeated the figure first recorded to its last digit. signoff's table of the run is given below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sigma of the untrimmed differential output offset at k = 50 | at most 20 | 10.259 | mV | tt, sigma of 30 samples | 10.259 | 10.259 | met on the schematic |
| offset_sigma_stretch | at most 10 | 10.259 | mV | tt, sigma of 30 samples | 10.259 | 10.259 | missed on the schematic (stretch) |
| three sigma of the differential output offset at k = 100, inside the window where C_eq holds | at most 25 | 46.109 | mV | tt, 3sigma of 30 samples | -46.163 | 46.109 | missed on the schematic |

Three sigma at k = 100 is 46.11 mV and the sigma at k = 50 is 10.26 mV. The larger gates slowed the mirror node. `signoff sim signoff/demkap.toml loop --corner fast --samples 0` on the same copy gave the least real part of the output-node admittance at k = 50 as 1.76 µS, against 3.11 µS for attempt 2 by the same command, and 2.70 µS at k = 100. The change was not kept.

## 3 Analysis

The row asks for a sigma near 8 mV at k = 100, near 4 mV at k = 50. The conveyor, OTA3 and OTA4 terms would each have to fall by a factor of about 2.5, which needs about six times their device areas, and each of those areas loads a node inside the multiplier loop. The row is out of reach with this multiplier.
