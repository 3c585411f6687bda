# A burst requested again soon after the last one ended

## Failure

At ss_cold the whole IP woke late from a request raised one to four clock periods after BURST_EN fell, with the drive running between the bursts. The second burst reached 1 dB of its final power 204 to 218 ns after its request, against the specification's 200 ns. EN_BIAS_L stayed at 0.1 to 0.3 V for the first 130 ns of the new wake, although the sequencer drove it high, so the bias stayed off until en_drv rose and then started from nothing. At the end of every burst with the drive running, the bias therefore switched off about one clock edge before the sequencer released en_bias.

## Bench

`bench/rerequest.sp` runs `burst_driver` (the output stage extracted, the sequencer's cells extracted, every other block from its schematic) in the package, with 0 dBm running from the start to the end of the record, CLK at 52 MHz, 1 pF on READY and the settle code of four as wired. BURST_EN rises 1 ns after a CLK edge and stays high for 260 ns, so it falls 11 ns after an edge. The sequencer then clears en_drv on the third edge after the fall and en_bias on the fourth. Four more requests follow, each 260 ns long but the last, which lasts 515 ns like the burst bench's burst so that it settles at every corner:

| Request | Low for | When |
| --- | --- | --- |
| 1 | 28.46 ns | 1 ns after the 2nd edge after the fall, before en_drv falls |
| 2 | 47.69 ns | 1 ns after the 3rd edge, just after en_drv falls |
| 3 | 56.92 ns | 9 ns before the 4th edge, while the sequencer still holds en_bias |
| 4 | 76.92 ns | four clock periods after a fall 1 ns after an edge, so 1 ns after the 4th edge, as the sequencer releases en_bias |

`python3 -m measure requests` times each request to the first cycle after which the output stays within 1 dB of the final power, which is the settled power of the last burst, and prints the longest as `wake_ns`. The own row rerequest_wake holds it to 200 ns at every corner. A run takes 943 to 1028 s of ngspice analysis time (CI run of 2797f8c).

On the circuit before the fix (revision 22c8500) at ss_cold the four requests woke in 186.4, 207.6, 217.9 and 207.7 ns, and the row failed at 217.9 ns (run `base2_ss_cold`).

## Cause

When en_drv fell, XMXP in `bias_replica` joined EN_BIAS_L to the release latch's node X, to precharge X for the next wake. The input detector XMI1 and XMI2 (4 by 0.25 um on their own bias VGI) sank 25 to 42 uA from X with 0 dBm at the input. The sky130_fd_sc_hd__buf_4 that drives EN_BIAS_L sources only about 28 uA at ss_cold on a 1.2 V logic rail, because its pull-ups are high-threshold devices, so EN_BIAS_L fell to about 0.15 V and `level_up` followed 11 ns later. A request raised before the fourth edge kept en_bias high in logic, while the analog enable stayed low until en_drv turned XMXP off again. The request bench feeds the enables from ideal sources through 1 kohm, which hold against a 40 uA load, and the burst bench raises no second request, so neither showed it.

## Attempts

1. A switch XMSI (4 by 0.15 um, gate EN_DRV_L) between the input pair's source resistors and VSS, so that with en_drv low the source taps float up until the pair is cut off and the drive draws no current from X. The four requests at ss_cold then woke in 110.4 to 139.6 ns, and 150 to 171 ns at the other corners, read against each corner's last 260 ns burst in a first version of the deck whose bursts were all 260 ns long (runs `fix1_*`; that deck's bursts did not settle to the measure's 0.05 dB at ss_hot, ff_cold and ff_hot, so the figures come from a probe script without the settling test). EN_BIAS_L no longer fell, but it still dipped to 0.82 V for about 3 ns as en_drv fell, because XMXP (0.5 by 0.15 um) charged X from -0.13 V at once.
2. XMXP lengthened to 4 um on attempt 1, so it draws a few uA at most. The quiet bench's release node then read 0.120 V at ff_hot, against 0.012 V before and the soft_start_held row's 0.2 V (run `q2_ff_hot`): the weaker precharge lets the drain pair's idle current, which at ff_hot nearly matches XRUP's pull-up, hold X lower in the wake, so the latch's inverter began to switch as EN_DRV_L rose. The row held, but with a tenth of its margin, so this was not kept.
3. Attempt 2 with the drain pair's source resistors returned through the same switch (now XMSET, on node SRET), so that with en_drv low neither pair draws on X. Kept.

## Results

Runs of `signoff sim signoff/burst_driver.toml BENCH` on the kept circuit, before the CI run of 2797f8c, which gave the same figures for the rows it holds:

| Bench | Corners and samples | Result |
| --- | --- | --- |
| rerequest | five corners | longest wake 158.6 ns (tt), 139.0 (ss_cold), 173.4 (ss_hot), 160.3 (ff_cold), 174.6 ns (ff_hot); EN_BIAS_L within 29 to 41 mV of VDDL from the end of the first burst to the end of the record, and the bias on throughout |
| quiet | five corners | release_v 0.010 to 0.026 V (0.026 V at ff_hot, 0.012 V before) |
| request | 8 samples at ff_cold | 13.18 to 13.67 dBm, wake 152.0 to 172.0 ns, vstress 1.974 V at worst; 13.18 to 13.67 dBm, 151.5 to 170.9 ns and 1.964 V on revision 22c8500 |
| request | 8 samples at tt and ff_hot | 12.27 to 13.28 dBm, wake 140.6 to 185.2 ns |
| quiet | 8 samples at ss_cold, ff_cold and ff_hot | release_v 0.009 to 0.029 V, so none released without drive |
| wake_rf | 8 samples at ff_cold | 1.975 V at worst; 1.965 V on revision 22c8500 |
| wake_rf_hi | 8 samples at ff_cold | 2.155 V at worst (5 of 8 over 1.98 V); 2.146 V (5 of 8) on revision 22c8500 |

With the switch the precharged X no longer falls under the input pair while en_drv is low, so with the drive running before the request the latch sets a few ns after en_drv rises instead of as it rises: the request bench's wakes at ff_cold grew by up to 1.1 ns and its highest device voltage, in the first cycles of a sample whose preset leaves more drive than its target, from 1.964 to 1.974 V. wake_rf and wake_rf_hi under mismatch at ff_cold rose by about 10 mV the same way; no row reads those three figures, and the wake_rf_hi figure is the listed miss of the soft start at ff_cold. In the wake X now sits at 0.2 to 0.5 V, where XMXP's current meets XRUP's into the low EN_DRV_L, and the quiet bench still reads at most 0.029 V on the release node.

In that CI run the reference's start on the logic rail after the long supply ramp read 97.1 ns at ss_cold (95.6 ns in the CI run of e6dce4e), and the reference's reset switch up to 1.906 V in a wake_rf mismatch sample at ff_hot (1.896 V before); both lie within their rows. In the burst bench of that run the sequencer releases en_bias 19.5 to 21.9 ns after en_drv at every corner, one clock edge later, with the drive still running and EN_BIAS_L within 29 mV of VDDL between the two.
