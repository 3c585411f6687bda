# Reference start-up on the logic rail

## Failure

At ss_cold the whole IP started its reference late. A request after 1 us of sleep reached 5% of the final reference current 93 ns after BURST_EN, and 104.5 ns after a 20 ns supply ramp. With BURST_EN high through a 1 us supply ramp it took 218.7 ns from the end of the ramp. The startup bench, which feeds the enables from ideal sources at 0.78 VDDD, read 63.15 ns there.

## Bench

`bench/startup_rail.sp` runs `ref_beta` and its load `bias_replica` with the logic domain of `burst_driver`: `rail_logic`, the three `level_in` receivers, the sequencer from its extracted cells, the `level_up` of en_bias and `decap`, in the package. CLK runs at 52 MHz and RST_N rises 1 us after the supplies are up. It times four cases to 5% of the settled current of IREF_PRE's load:

| Case | Timed from |
| --- | --- |
| BURST_EN high through a 1 us supply ramp | the end of the ramp |
| request 1 ns after a CLK edge, after 1 us of sleep | BURST_EN |
| BURST_EN low for 80 ns and high again, so en_bias drops for a few tens of ns | BURST_EN |
| request after a 20 ns supply ramp and 1 us of sleep | BURST_EN |

The own row reference_startup_rail holds the worst case to the specification's 100 ns at every corner. A run takes about 4 minutes, with the step held to 0.5 ns. On revision 85a4601 it read, at ss_cold, 91.9 ns for the request, 78.1 ns for the re-enable, 104.1 ns after the short ramp, and no settled current within 400 ns of the long ramp. The other corners read 29.2 ns at worst (ss_hot), in a first version of the deck with a 0.1 ns step, whose fourth case failed to run.

## Cause

XMkick's gate `kick` was pulled up from EN_BIAS_L through a low-threshold nmos diode, so it rose only to a threshold under EN_BIAS_L. On the IP's own rail EN_BIAS_L is 1.18 to 1.20 V at ss_cold, so `kick` came to rest just over XMkick's threshold and the reference crept up for some 35 ns before its loop took off.

## Attempts

1. A thin pmos from EN_BIAS_L to `kick` with its gate on EN_BIAS_LB, in place of the diode or beside it, so `kick` reaches EN_BIAS_L itself. At ss_cold the requests then took 32.1 to 34.2 ns and the long ramp 125 ns. The pmos has little overdrive at 1.2 V and -40 C, so `kick` still rose at only about 12 mV/ns.
2. A 4 by 4 um MIM from EN_BIAS_L to `kick`, which lifts `kick` by about 0.7 of the enable's step at once. With the diode the requests took 26.3 to 29.9 ns and the long ramp 96.2 ns, and with the pmos 26.3 to 30.0 ns and 95.6 ns. The pmos and the MIM were kept, because the pmos also holds `kick` at the full enable level where the enable rises slowly.

## Results

`signoff sim signoff/burst_driver.toml startup_rail startup wake_rf` at the five corners, and the burst bench at ss_cold, ff_cold and ff_hot, on the kept circuit:

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| startup_rail time_ns, worst case | 22.2 | 95.6 | 28.0 | 17.8 | 18.9 |
| startup time_ns, worst case | 19.5 | 20.9 | 21.7 | 15.7 | 16.8 |
| burst wake_ns | | 149.7 | | 160.0 | 173.7 |

At ss_cold the requests now take 26.3 to 30.0 ns. The long ramp takes 95.6 ns, of which the logic rail takes 75 ns: VDDL is 0.65 V when the ramp ends and en_bias rises when VDDL reaches about 1.06 V, and the reference then settles within 21 ns. That case therefore rests on the rail's power-up, whose own row allows 2 us.

The MIM also pulls `kick` below VSS as EN_BIAS_L falls, to -0.25 V at ss_cold, and XMreset's |Vgd| then reads 1.870 V at ff_hot in the burst bench (ref_beta read 1.726 V before) and 1.758 V at tt in wake_rf, the worst of that bench at tt. In the CI run of e6dce4e it read up to 1.896 V in a wake_rf mismatch sample at ff_hot, and in that of 2797f8c, after the release detectors' return switch, up to 1.906 V. The long ramp read 97.1 ns at ss_cold in the CI run of 2797f8c. These lie within the 1.98 V rows and under the budgets of 1.90 V (tt and the slow corners), 1.93 V (fast corners, nominal) and 1.95 V (mismatch samples at ff_hot). The planted fault `startup_gate_off` still fails reference_startup (400 ns at ss_cold and ff_hot).
