# Soft start under mismatch at the fast corners

## Failure

With the drive running before the request, mismatch samples of the whole IP at ff_cold were never released from the soft start's preset, so a burst delivered -20 to -83 dBm with READY high. One of three samples at ff_hot did the same, and one of four at tt was released about 45 ns after READY, with a wake of 222 ns. Every nominal corner worked. Power under mismatch was read only at tt and ss_hot on the drive bench, and no bench read the wake under mismatch.

## Bench

`bench/request.sp` runs the RF chain in the package with 0 dBm running from the start of the record. The request rises 1 ns after a CLK edge, so the synchroniser takes it one cycle late, which is the longest wake. The enables follow at the delays that the burst bench shows at each supply: en_bias 0.7 to 3.4 ns after the request, and en_drv seven clock periods after the missed edge plus 1.4 to 9.8 ns. The own rows request_power_mismatch (at least 10 dBm at ff_cold and ff_hot) and request_wake_mismatch (at most 200 ns at tt, ff_cold and ff_hot) take 8 fixed-seed samples each, so a fault in one sample of three is seen with a probability of 96%. A run takes about 70 s, against 700 s for the burst bench with its logic domain.

On the circuit before the fix (revision 54b79b5), the bench showed the fault at ff_cold: 4 of 8 samples were never released and gave no settled record. At ff_hot all 8 were released (12.69 to 13.19 dBm) and at tt the wake read 139.5 to 174.9 ns. The drive bench at ff_cold gave -70.1 to -53.9 dBm in the same 4 samples.

## Cause

The integrator's settled level follows XMP5's current, and the reference and the PP mirror's mismatch move that current by about 10%. Over the 8 samples at ff_cold the settled INT spread from 1.11 to 1.28 V, while the preset VP lay at 1.29 to 1.35 V and moved the other way. In the samples with the least current the preset left VB_PRE at 0.44 to 0.59 V, so the drains did not swing and the drain detector saw nothing. The input detector (0.42 by 4 um, gates on VGB) sank 0.9 to 1.2 uA with 0 dBm against the 2.4 to 4 uA of XRUP (a probe deck with X held at 0.7 V), so X stayed above the latch's trip point and mismatch decided the release.

## Attempts

1. The input pair on its own bias VGI at a quarter of XMDB's current density, with devices of 4 by 0.25 um, 8 by 8 um source taps and 3 um source resistors. It sinks 19 to 35 uA with 0 dBm and 0.1 to 0.2 uA with none at the five corners (probe deck). Every sample of the request bench was then released (13.04 to 13.47 dBm at ff_cold, 12.68 to 13.18 dBm at ff_hot), and the quiet bench read release_v 0.009 to 0.012 V. The samples whose preset leaves no drive then ran past their target, because the integrator wound down at its full rate for about 20 ns before the drains answered (INT from 1.35 down to 0.78 V against 1.12 V settled in sample 2). The request bench at ff_cold read wakes up to 209.7 ns (3 of 8 over 200 ns) and 2.023 V, and wake_rf and wake_rf_hi at ff_cold read up to 2.027 V and 2.186 V over 8 samples, above the 2.026 V and 2.184 V that the pending list gave.
2. A preset that tracks XMP5's current. VP came from a half-size replica of XMST and XRST, fed by a pmos on PPS at a share of XMP5's current. With a share of 0.85 wake_rf_hi read 2.039 V at ff_cold (nominal), and the preset at ss_hot stole three times the settled current, so wake_rf's wake there read 109.9 ns against 54 ns. With 0.65 wake_rf_hi read 2.142 V at ff_cold. The loop steals about a tenth of XMP5's current at ss_hot and nearly all of it at ff_cold with +3 dBm, so no fixed share fits every corner, and the replica was not kept.
3. Sizes that shorten the run past the target, on the two worst samples at ff_cold (request, then wake_rf_hi):

| Change on attempt 1 | request wake_ns | request vstress_v | wake_rf_hi vstress_v |
| --- | --- | --- | --- |
| none | 198.9, 209.7 | 2.019, 2.023 | 2.180, 2.186 |
| XRBP and XRBN 4 um in place of 10 um | 176.0, 191.5 | 2.004, 2.004 | 2.183, 2.184 |
| XCREL 10 by 10 um, a slower release | 212.0, 221.2 | 2.024, 2.024 | 2.182, 2.187 |
| amplifier tail 10 uA in place of 20 uA | 168.6, 205.2 | 1.960, 1.955 | 2.119, 2.114 |
| both the resistors and the tail, kept | 165.7, 171.5 | 1.936, 1.926 | 2.116, 2.106 |

The shorter bias resistors remove a 4.5 ns lag between VB_PRE and the pre-driver's gates, and the smaller tail halves the rate at which INT runs while the drains are quiet. The slower loop then drifted 0.055 dB at ss_cold at the end of the model bench's 350 ns chain record, so that record is now 450 ns.

## Results

Runs of `signoff sim signoff/burst_driver.toml BENCH` on the kept circuit, before the CI run of 14914e1, which gave the same figures for the rows it holds:

| Bench | Corners and samples | Result |
| --- | --- | --- |
| request | 8 samples at tt, ff_cold and ff_hot | 12.13 to 13.49 dBm, wake 140.6 to 183.5 ns, 1.936 V at worst (ff_cold) |
| wake_rf | 8 samples at ff_cold | 13.06 to 13.49 dBm, 1.939 V at worst |
| wake_rf_hi | 8 samples at ff_cold | 2.116 V at worst, 4 samples over 1.98 V |
| quiet | five corners | release_v 0.009 to 0.012 V |
| loopstep | five corners | ringing 1.6% at ff_cold (19.2% before), 0 elsewhere |
| burst | five corners | wake 156.6 to 179.4 ns (187.4 ns at ss_hot before), 1.902 V at ff_cold (1.941 V before) |
| drive | five corners, 8 samples at tt and ss_hot | 10.88 dBm at ss_hot, 10.67 dBm at worst under mismatch there, drain-peak sigma 9.9 mV |
| burst, whole IP | 3 samples at tt, ff_cold and ff_hot, from a configuration outside the repository with one sampled row on burst.wake_ns | every sample released, 11.97 to 13.43 dBm, wake 139.4 to 196.6 ns, 1.923 V at worst |

In the whole IP the release comes 15 to 20 ns after en_drv, because REL rises on XCREL at about 40 mV/ns, and the slowest samples then rise to their final power from below (tt sample 1: released at 193 ns, within 1 dB from 233 ns, wake 194.3 ns). The request bench's slowest tt sample read 172.6 ns. Its samples are other draws and it leaves out the logic domain, so its wake can read some 20 ns under the whole IP's.

The samples at ff_cold whose preset leaves no drive are now released with the drive and settle within the wake row, but with 3 dB more drive they still pass their target in the first cycles, so wake_rf_hi under mismatch at ff_cold stays on the pending list.
