<!-- ------------------------------------------------------------------------
     attempt_3.md   offset at k = 100, third recorded attempt
     ------------------------------------------------------------------------ -->

# Offset at k = 100, attempt 3

## 1 Change

On top of attempt 2, the nmos Z mirror, the largest single term of the conveyor, grew from 8 µm² (8 µm by 1 µm) to 18 µm² (12 µm by 1.5 µm).

## 2 Figure

`signoff sim signoff/demkap.toml offset --corner tt` on the schematic over 30 seeds gave three sigma of 46.1 mV at k = 100 and a sigma of 10.3 mV at k = 50. The larger gates slowed the mirror node, and the loop bench at the fast corner gave the least real part of the output-node admittance at k = 50 as 1.8 µS against 3.1 µS before, and 2.7 µS at k = 100. The change was not kept.

## 3 Analysis

The row asks for a sigma near 8 mV at k = 100, near 4 mV at k = 50. The conveyor, OTA3 and OTA4 terms would each have to fall by a factor of about 2.5, which needs about six times their device areas, and each of those areas loads a node inside the multiplier loop. The row is out of reach with this multiplier.
