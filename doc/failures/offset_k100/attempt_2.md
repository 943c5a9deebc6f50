<!-- ------------------------------------------------------------------------
     attempt_2.md   offset at k = 100, second recorded attempt
     ------------------------------------------------------------------------ -->

# Offset at k = 100, attempt 2

## 1 Change

The OTA4 unit pairs grew from 5 µm² (10 µm by 0.5 µm) to 9.8 µm² (14 µm by 0.7 µm) at the same W/L, which halves the variance of OTA4's input offset.

## 2 Figure

`signoff sim signoff/demkap.toml offset --corner tt` on the schematic over 30 seeds gave three sigma of 60.5 mV at k = 100 and a sigma of 11.2 mV at k = 50. The least real part of the output-node admittance at k = 100 at the fast corner stayed at 3.4 µS, and the change was kept. The whole run S2 of the datasheet gave 58.6 mV on this design.
