# Request dip and reset mid-burst

A dip of burst_en or a reset while a burst runs makes the sequencer drop en_drv while en_bias stays high, and the wake then starts again with the bias already running. `bench/burst_disturb.sp` runs the whole IP through both cases, and `make disturb` runs it at ff_cold outside CI (`sweeps/disturb.toml`). The output stage comes from its extracted layout.

| Time | Event |
| --- | --- |
| 135 ns | burst_en rises |
| 400 to 438.5 ns | burst_en low for two clock cycles |
| 760 to 780 ns | RST_N low |
| 1150 ns | burst_en falls, then sleep to 1320 ns |

## Results

The run was made once, at ff_cold, on revision 2625388. The bench's `post` script stopped with an error, because the burst measure accepts only one rise and one fall of burst_en. The figures below were read from the run's `waves.raw` by the project's own stress and cycle code (`measure.stress`, `measure.cycles`), called from a short Python script that is not part of the project, so they are not a CI figure.

| Event | en_drv falls | en_drv rises again | Output 40 ns after en_drv rises | Settled output |
| --- | --- | --- | --- | --- |
| first wake | | 270.7 ns | 13.93 dBm | 13.93 dBm |
| dip | 443.8 ns | 559.2 ns | 14.58 dBm at 600 ns | 13.93 dBm by 700 ns |
| reset | 761.5 ns | 905.4 ns | 14.43 dBm at 940 ns | 13.96 dBm by 1000 ns |

After each re-entry the output rises about 0.5 to 0.65 dB above its settled level for a few tens of ns, because the integrator was wound down onto the lifted floor while the footer was open and the loop then overshoots briefly. The drain peaks do not rise with it. The highest drain peak in each of the three bursts is the same, 3.274 V on DP and 3.287 V on DN, and the output stage's worst device reads 1.743 V (|Vds|, 307 ns, in the first burst).

The worst thin-oxide device over the whole record is the VG_C follower in `bias_replica` (|Vds| 1.920 V at 151.7 ns, in the first wake). Neither disturbance raised any block's worst figure above what the first wake and burst give.

| Block | Worst | Device and pair | Time |
| --- | --- | --- | --- |
| bias_replica | 1.920 V | xmfo, \|Vds\| | 151.7 ns |
| level_in | 1.903 V | CLK receiver xmp1, \|Vds\| | 9.9 ns |
| burst_sequencer | 1.873 V | x21.x1, \|Vds\| | 251.5 ns |
| ref_beta | 1.811 V | xmp2, \|Vds\| | 137.3 ns |
| predriver | 1.785 V | xm1p, \|Vgd\| | 0.4 ns |
| pa_core | 1.743 V | extracted x7, \|Vds\| | 307.3 ns |
| level_up | 1.614 V | READY shifter xmin, \|Vgs\| | 1193.6 ns |
| rail_logic | 1.355 V | boost switch xmts, \|Vgs\| | 1213.3 ns |

The run took about 45 minutes of CPU, against about 25 for the 900 ns burst bench.
