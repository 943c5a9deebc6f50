<!-- ------------------------------------------------------------------------
     output_offset.md   output offset above the 20 mV row
     ------------------------------------------------------------------------ -->

# Output offset above the 20 mV row

## 1 Failure

The offset bench over 30 mismatch seeds at typical gave a sigma of 34.5 mV at k = 50 against the specification's 20 mV, and at k = 100 five seeds ran to a rail. The own row offset_k100 (three sigma at most 25 mV at k = 100) read about 1000 mV.

## 2 Cause

Every DC error current at vz reaches the outputs multiplied by β/G_m, about 9.7 MΩ at k = 50 and twice that at k = 100. The largest term was the conveyor's Z mirror, whose 40 µm² devices at 60 nA had a current error near 5% of I_0. The input offsets of OTA3 and OTA4 added about 7 mV each. The offset voltage then sits across the VCVS and the transconductor's feedback pair. The plain feedback pair lost 17% of its G_m at 30 mV and the VCVS raised α by about 21% at 60 mV, so seeds with a large offset left the corner window at k = 100 long before their current ran out, and the largest ran to a rail.

## 3 First attempts

These attempts were made on the first multiplier and are kept for the record. Passivity figures are the least real part of the multiplier admittance alone at k = 100, from the multiplier deck with ideal biases at typical.

| attempt | offset sigma at k = 50 | multiplier real part at k = 100 | kept |
|---|---|---|---|
| first cut, OTA3 pair 8 µm², OTA4 units 5 µm² | no sigma, one seed did not settle, the rest from −83 mV to +124 mV | +0.26 µS | no |
| Z mirrors of 160 µm² a device | not run | −13.9 µS | no |
| Z mirrors of 40 µm² with 1 MΩ and 2 MΩ rhigh source resistors | not run | −9.3 µS and −11.0 µS | no |
| OTA3 pair 64 µm², mirror 32 µm², OTA4 units 20 µm² | 128 mV with one railed seed, about 25 mV without it | −2.9 µS | no |
| OTA3 pair 64 µm², mirror 32 µm², OTA4 units 5 µm² | 34.5 mV (30 seeds) | −1.1 µS | yes, until the fix below |

## 4 Fix

The offset was taken at its cause, the Z mirror, and the windows were widened so that the remaining offset no longer moves the corner.

1. The Z mirrors carry rhigh at every source, about 0.3 V on the pmos side and 0.25 V on the nmos side, with 8 µm² devices. A threshold error then moves the mirror current by about ΔV_T/(I·R), and the small gates keep the mirror nodes fast. The X pair stayed at L = 1 µm, as the note on conveyor headroom explains.
2. OTA1 and OTA2 run at twice their former currents with the former degeneration, so the VCVS window doubled and the vy node got faster.
3. The transconductor inputs are multi-tanh doublets, whose G_m holds within a few percent up to about 50 mV.
4. The OTA4 unit pairs grew from 5 µm² to 9.8 µm² at the same W/L.

Every figure in the table comes from `signoff sim signoff/demkap.toml offset --corner tt` (30 seeds, schematic) on the design of that step.

| step | offset sigma at k = 50 | three sigma at k = 100 | seeds at a rail at k = 100 |
|---|---|---|---|
| Z mirrors degenerated at 70 nA, VCVS degeneration doubled, plain transconductor | 8.77 mV | 58.8 mV | 0 |
| with the doublet transconductor, the VCVS at doubled currents, and the conveyor at 84 nA | 13.6 mV | 73.0 mV | 0 |
| conveyor back at 70 nA | 12.4 mV | 61.8 mV | 0 |
| OTA4 units at 9.8 µm² (kept) | 11.2 mV | 60.5 mV | 0 |

The rise from 8.77 mV to 12.4 mV was not traced to one block. A `make offset-budget` run on commit 8de1f1f, the design with the conveyor at 70 nA and 5 µm² OTA4 units, gave 12.4 mV in all, with the conveyor 7.3 mV, OTA3 6.7 mV, OTA4 6.5 mV and the transconductor 1.8 mV. Run B1 of the offset budget, on commit 9fe4aa7 with the 9.8 µm² OTA4 units, gave 10.9 mV in all, with the conveyor 7.3 mV, OTA3 6.7 mV, OTA4 4.2 mV and the transconductor 1.8 mV. The corner now stays in its window for every seed at k = 50 and k = 100 (own rows corner_k50_mismatch and corner_k100_mismatch).

## 5 Offset at k = 100 out of reach

The own row offset_k100 asks for three sigma of at most 25 mV at k = 100, that is a sigma near 8 mV at k = 100 and near 4 mV at k = 50. Every multiplier term doubles with β from k = 50 to k = 100, so each of the three main terms would have to fall by a factor of about 2.5, which needs about six times the device area in the Z mirror, in OTA3 and in OTA4. Each of those areas loads a node inside the multiplier loop. The three recorded attempts at this row are given below, all from `signoff sim signoff/demkap.toml offset --corner tt` on the schematic.

| attempt | three sigma at k = 100 | cost |
|---|---|---|
| 1, Z mirrors degenerated, windows widened | 61.8 mV | none, kept |
| 2, OTA4 units at 9.8 µm² | 60.5 mV | C_eq at k = 50 up 4%, kept |
| 3, nmos Z mirror at 18 µm² (12 µm by 1.5 µm) | 46.1 mV | least real part at k = 50 at the fast corner fell from 3.1 µS to 1.8 µS, not kept |

The row stays printed as unmet with its best kept figure from the whole run, and it is listed in signoff/pending.
