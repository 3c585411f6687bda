# Output power at ss_hot with the drawn gates

## Failure

With the package, the redrawn core with its gate resistance and the class-C bias of `class-c-replica-and-stack-sharing.md` all in place (revision ca9174a), the drive bench at ss_hot gave 9.71 dBm, below the specification's 10 dBm. The drain peak was 2.30 V, under the loop's target, so the loop sat at its highest drive.

## Cause

Three changes each took gate swing at ss_hot, where the pre-driver already ran at full drive:

- The bottom gates' series resistance (2.8 ohm a side) loads the pre-driver's tank through the coupling MIMs. It costs 0.31 to 0.48 dB there (`make gate-cost`, `pa-core-layout.md`).
- The gate wiring added about 50 fF to each bottom gate, which detuned the tank tuned for the old core.
- The deeper class C (163 degrees instead of 170) needs more gate swing for the same drain current.

## Fix

XMP5 in `bias_replica` grew from W 30 to W 40, so the replica that sets VB_PRE gets 200 uA instead of 150 uA and the pre-driver can draw a third more current where the loop asks for it. At the other corners the loop steals the extra current. The tanks went from 11 to 10.5 nH for the added gate capacitance. Each variant below is one `signoff sim signoff/burst_driver.toml drive --corner ss_hot --samples 0` run in the package, on the core before its last gate-wiring change (revision 2aed248).

| Variant | pout_dbm | pae_pct | drain_peak_v |
| --- | --- | --- | --- |
| ca9174a as it was | 9.71 | 24.3 | 2.299 |
| tanks 10 nH | 9.14 | 22.3 | 2.254 |
| tanks 10.5 nH | 9.76 | 24.5 | 2.302 |
| XMP5 W 40 | 10.43 | 26.3 | 2.357 |
| XMP5 W 40, tanks 10.5 nH | 10.50 | 26.6 | 2.361 |

With the core's final wiring and the loop target of `stack-sharing-ss-cold.md`, the same bench gives 10.64 dBm, and 8 mismatch samples give 10.56 to 10.69 dBm (revision 1818cba). At tt the drive bench then draws 26.96 mA.
