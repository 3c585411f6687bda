# Output stage width

## Failure

With 160 um a side in each stack position, the drive bench (ideal gate drive during sizing, 0.7 V peak on 0.45 V of bias, VCAS at 1.8 V) gave 7.4 dBm at tt. Doubling to 320 um gave 10.1 to 10.9 dBm, with the drain falling to 0.4 V, so there was no margin for ss_hot.

## Cause

The stack's knee is the sum of two devices' drops at the peak current of about 60 mA. The saturation estimate in `doc/sizing.md` ignores the top device's drop and overstates the current above 1 V of Vgs.

## Fix

Each stack position is 640 um a side (four instances of 160 um, 32 fingers each). The same run then gave 11.6 dBm with VCAS at 1.6 V and C_CAS of 0.52 pF, and the whole chain gives 11.2 dBm at ss_hot in the drive bench.
