# Burst bench run time

The burst bench (`bench/burst.sp`) must run in at most 8 CPU-minutes a corner. Its cost is set by the step limit, because the whole record runs at the 9.9 ps limit and the logic domain's cells, regulator and receivers make each Newton iteration about eight times as dear as in wake_rf. The bench therefore keeps the step limit and cuts the iterations and the record instead.

## Record

| Time | Event |
| --- | --- |
| 0 | operating point in sleep, RST_N low, CLK starts |
| 0.42 ns | drive starts on a zero crossing, at 153 degrees on the later request edge |
| 20 ns | RST_N rises |
| 38.95 ns | BURST_EN rises, 0.48 ns after the rising CLK edge at 38.46 ns |
| 554.23 ns | BURST_EN falls |
| 654.70 ns | drive stops, 1146 whole carrier cycles after its start |
| 1038.46 to 1115.38 ns | sleep window, four whole clock cycles |

The request, the clock and the carrier keep the same phases to each other as in the 900 ns record that the bench used before (request at 135.1 ns), so the cycle grid of the measurement falls on the same carrier phase and the figures can be compared directly. The drive stops once the sequencer has lowered en_drv (about 42 ns after BURST_EN falls) and en_bias (about 61 ns after), as a transceiver ends its drive with the slot. A second carrier of opposite phase in series with the first cancels it from the 1146th cycle on and adds nothing before. The drive still runs through the sleep before the request, through the wake and through the shutdown.

The sleep current is read from the last four clock cycles of the record, 484 to 561 ns after BURST_EN falls, and the sleep current is printed only where the two halves of that window agree within 5% (`measure/benches.py`, `settled_sleep`). Their difference is printed as `sleep_halves_pct` and, unsigned, as `sleep_drift_pct`, which the own row sleep_settled holds at 5%. The logic rail's regulator settles over about a microsecond after a burst, and its draw passes through a shallow minimum near this window at tt and ff_hot, so the figure reads a few percent under the draw 100 ns later (1.6% at tt, 3.7% at ff_hot, see `logic-rail.md`). A window 100 ns later would cost about 33 s of CPU at tt.

The burst was lengthened by six clock periods (115.4 ns) once the soft start of `soft-start-release.md` was in, because at ss_cold the integrator then creeps toward its settled level for about 250 ns after the release and the 400 ns burst failed the drift test (-0.094 dB at ss_cold). On that circuit the five corners took 528 to 637 s of CPU each with eight simulations on the machine (`Total analysis time` of the runs `b3_burst_*`), over the 8 CPU-minute budget, which stays on the pending list.

## Measuring the cost

The deck prints ngspice's `rusage` counts after `tran` into the run log (`run.log` in the run folder). Its "Total analysis time" is the analysis's CPU time, which ngspice takes from getrusage, and it agreed within 3 s with the user and system time of the whole ngspice process in the runs below that were timed both ways. Every figure here is from `signoff sim signoff/burst_driver.toml burst --corner C --samples 0` or from a copy of its run folder's deck run with ngspice directly. The machine carried two to five other simulations at the time, so CPU times can differ by a few percent from run to run.

## Results

All rows are at tt on revision 0e13fd5's circuit unless named. The sleep column of the first block is the old measure's window (three whole cycles from 300 ns after BURST_EN falls), read for the new record over the same span after BURST_EN falls.

| Run | Record | Timepoints (rejected) | Iterations a timepoint | CPU | pout_dbm | wake_ns | idd_ma | sleep_ua | vstress_v | Kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| bench before | 900 ns | 92,850 accepted | | about 590 s | 12.2887 | 144.043 | 28.0368 | 5.2089 | 1.7443 | |
| `.option bypass=1` | 900 ns | 94,735 (1,802) | 3.18 | 514 s | 12.75 | 148.61 | 29.721 | 3.169 | 1.845 | no |
| step limit 30 ps | 600 ns | 41,872 (10,396) | 3.39 | 285 s | 12.2831 | 144.614 | 27.857 | | 1.7405 | no |
| KLU instead of Sparse 1.3 | 900 ns | 94,699 (1,849) | 3.21 | 509 s | 12.2887 | 144.043 | 28.0368 | 5.2089 | 1.7443 | yes |
| new record, drive stopped, KLU | 1100 ns | 115,622 (2,119) | 2.63 | 454 s | 12.2887 | 144.043 | 28.0366 | 5.2094 | 1.7441 | |
| the same with `abstol=1e-10` | 1100 ns | 115,609 (2,114) | 2.59 | 520 s | 12.2886 | 144.043 | 28.0364 | | 1.7441 | no |
| the bench now | 1000 ns | 105,150 (1,981) | 2.68 | 397 s | 12.2887 | 144.043 | 28.0366 | 5.2094 | 1.7441 | yes |

Bypass skips the evaluation of devices whose terminals barely moved, which should suit the idle sequencer, but it moved the output power by 0.46 dB and the stress by 0.1 V, so it is not usable. With a step limit of 30 ps the step control takes about 19 ps in the burst and rejects a quarter of its steps, and the burst current fell by 0.18 mA and the wake moved by one carrier cycle. KLU gives the same figures to every printed digit as Sparse 1.3, which ngspice uses unless told otherwise.

Two cuts of the first 130 ns (the sleep before the request, KLU) show where the new record saves. With the drive stopped the circuit converged in 2.16 iterations a timepoint against 3.21 with it running, and the piece took 44 s against 68 s. With `abstol=1e-10` and the drive running it took 2.96 iterations a timepoint and 57 s.

The bench now takes 397 s of CPU at tt, 6.6 minutes, and reads sleep_ua 3.997 uA from its window with halves 0.61% apart. The same deck was run at other corners on the tail-mirror change of `logic-rail.md`. A Newton iteration cost 1.41 ms of CPU in the tt run and 1.63 to 2.09 ms in the others while other simulations shared the cores, so the iteration counts are the better measure of the bench's own cost.

| Corner | Circuit | Timepoints (rejected) | Iterations | CPU | sleep_ua | Halves |
| --- | --- | --- | --- | --- | --- | --- |
| tt | before | 105,150 (1,981) | 281,558 | 397 s | 3.997 | -0.61% |
| tt | tail mirror halved | 105,137 (1,974) | 281,532 | 392 s | 3.677 | -0.55% |
| ff_hot | tail mirror halved | 105,261 (1,971) | 277,244 | 452 s | 4.431 | +1.25% |
| ss_cold | tail mirror halved | 105,756 (2,443) | 294,486 | 541 s | 3.283 | -2.66% |
| ss_hot | tail mirror halved | 103,711 (915) | 280,207 | 585 s | 3.548 | -3.09% |
| ff_cold | tail mirror halved | 106,356 (2,592) | 287,053 | 460 s | 4.173 | +1.29% |

Every corner reads a sleep window whose halves agree within 3.1%. The other figures at the four corners with the tail-mirror change match the CI run of d73cacb in `README.md` within its rounding (pout_dbm 13.24, 12.64, 11.44 and 10.61 dBm at ff_cold, ff_hot, ss_cold and ss_hot, vstress_v 1.938, 1.910, 1.634 and 1.582 V), but for the wake at ss_cold, 166.9 ns against 169.2 ns. That run carried both the new record and the tail-mirror change, which were not separated there.

The 8 CPU-minute budget is met at tt, ff_hot and ff_cold and missed at ss_cold and ss_hot in these runs. At the 1.41 ms an iteration of the tt run, ss_cold would take about 415 s and ss_hot about 395 s, but the ss_hot run took 2.09 ms an iteration with the machine's load average near 2, so the CPU time of one iteration is not settled either. The old bench took 303,954 iterations at tt, so the new record saves 7% of the iterations although it is 100 ns longer and ends in a settled sleep window. The rest of the saving is KLU's cheaper iteration, and a loaded machine can still take the bench past 8 minutes at the slow corners. About 300 s go to the first 540 ns (request, wake, burst and shutdown with the drive running), and each 100 ns of sleep after the drive stops costs about 33 s. A looser abstol saved only 1.3% of the iterations, which the machine's load hid, so it was not kept. The per-block stress figures of the new record agree with the old within 0.2 mV, but for ref_beta (1.6750 V against 1.6764 V, about 4 ns after the request). The logic rail has had less time to sag at the earlier request (1.391 V against 1.381 V), and the enable edges that reach ref_beta move by about 0.1 ns with it. The predriver reads 1.7023 V against 1.7022 V.

A first version of the new record started the carrier at its phase of 97.65 degrees at t = 0, which stepped the source by 0.44 V there. The pre-driver's input device then read 1.856 V at tt and 2.041 V at ff_hot at 0.27 ns. The carrier now starts on a zero crossing 0.42 ns into the record, as the old one did at t = 0.

## Failure after the retune of the output network

After the output network was retuned to 75 ohm a side (series inductor 3.4 to 4.2 nH, shunt MIM 24 to 25 um), the burst bench at tt no longer finished within signoff's 30 minutes. The first 250 ns of the record, which hold only sleep and the wake, took 133 s before the change and more than 7 minutes after it, with the trapezoidal method that ngspice uses by default.

The output network is a lightly damped LC ladder that the running drive barely excites while the stage sleeps. Trapezoidal integration leaves such a network ringing numerically, and the step control then keeps cutting the time step. Which values ring that way is a matter of chance, so a small retune moved the bench from normal to very slow.

Every bench runs with `method=gear` (in `[spice] options`), which damps the numerical ringing. The same 250 ns took 111 s. With it the drive bench's output power moved by at most 0.02 dB at any corner (13.148 against 13.151 dBm at tt).
