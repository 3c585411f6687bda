# Drive bench on the extracted core

## Failure

With the extracted `pa_core` in the RF chain, the drive bench at tt gave 10.95 dBm and a PAE of 26.4%, against 13.0 dBm and 35.2% on the schematic. The supply current fell from 29.9 to 24.1 mA and the drain minimum rose from 0.17 to 0.35 V, so the drains swing less. One run took 10 min instead of about 40 s.

## Cause

Under a fixed gate drive the extracted core gives the same power as the schematic (12.35 against 12.36 dBm in the core bench), so the loss is on the gate side. The extracted gate inputs carry about 85 fF each beyond the device gates (about 55 fF to VSS and 28 fF to the mid node, mostly the gate bars under the metal 2 plates and the gate tracks beside them). The pre-driver's tank resonates with the output gates, so the added load detunes it and the swing loop cannot restore the drain swing. The run time comes from the extraction, which gives each of the 528 fingers its own transistor, where the schematic has 16.

## Fix

Not fixed yet. The tank inductor of `predriver` (14 nH) can be retuned for the extracted gate load, or the gate bars can be moved out from under the metal 2 plates. For run time, Magic's `ext2spice merge aggressive` reduces the core to 5 transistors (tried once outside the build), which could serve as the project's own extraction through the `extracted` key. Only tt was run, and the other corners are expected to lose about as much.
