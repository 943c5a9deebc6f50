<!-- ------------------------------------------------------------------------
     conveyor_headroom.md   X pair headroom and speed with degenerated Z mirrors
     ------------------------------------------------------------------------ -->

# X pair headroom and speed with degenerated Z mirrors

## 1 Failure

The first degenerated Z mirrors (rhigh of 5 MΩ and 4 MΩ at 60 nA, devices of 2 µm by 4 µm on both sides) left the X pmos M4 with 0.16 V from source to drain at the slow corner, where X sits near 1.21 V and the nmos Z diode rose to 1.05 V. With the nmos diode widened to 8 µm by 1 µm the headroom came back to 0.3 V, but the cccii bench still gave r_x = 324 kΩ at typical and 342 kΩ at slow, against the own row conveyor_rx of at most 330 kΩ.

## 2 Cause

The degenerated diodes present about 1/g_m + R, some 4 MΩ to 5 MΩ, at the drains of the X pair instead of about 0.6 MΩ. As X moves, the drain voltages of M3 and M4 now move too, and the drain conductance of the 1 µm devices takes back about a tenth of their g_m.

## 3 Attempts

Each figure comes from `signoff sim` on the schematic at the corner named.

| attempt | r_x at tt and slow | least real part at fast, k = 100 | kept |
|---|---|---|---|
| X pair and replica at L = 2 µm, W = 10 µm | 297 kΩ, 306 kΩ | −2.07 µS (node_passivity) | no |
| X pair at L = 1 µm, I_0 = 70 nA, Z resistors scaled to keep I·R | 282 kΩ, 299 kΩ | 3.29 µS | yes |

The longer X pair restored r_x but doubled the gate capacitance on B and H, which added about 5° of lag each at 355 kHz in the scratch deck and turned the output node active at the fast corner. A 17% higher I_0 lowers r_x directly, and the Z mirror nodes get faster with it.

## 4 VCVS lag

Doubling both degeneration resistors of OTA1 and OTA2 for the wider VCVS window raised the output resistance of OTA2 at vy from about 2.5 MΩ to 4 MΩ. A scratch AC deck of the multiplier alone at the fast corner, run during the design and not kept in the project, showed vy lagging 12.5° at 355 kHz against 6.4° before, and the loop bench at fast read node_passivity = −0.28 µS. Shrinking the OTA input pairs to 5 µm by 0.5 µm did not speed vy, and its short devices gave a 70 mV systematic offset between vy and vref. The fix keeps the former resistors and doubles the OTA currents (600 nA and 300 nA), which doubles the window as well and brings vy to about 2 MΩ. The same scratch deck then showed 6.5° at 355 kHz, and node_passivity at fast rose to 3.50 µS. The OTA references now take a quarter of each tail, so the change costs 0.23 µA.
