# Bond-wire sweep

The rows assume one bond wire on each supply (1 nH and 0.1 ohm) and two on VSS (0.5 nH and 0.05 ohm). `make package-sweep` checks that the chain still settles and stays stable with shorter and longer wires. It runs outside CI.

## Running it

```
make package-sweep
```

`sweeps/package_decks.py` writes a copy of `bench/quiet.sp` and `bench/drive.sp` for each wire into `build/package_sweep/`, with the package instance's `l_supply` and `l_ground` set and the includes pointed back at the project. `sweeps/package.toml` includes `signoff/burst_driver.toml` and names these decks as benches, each with its own rows at tt and ff_cold. The target runs every bench at both corners one after the other, prints each run's figures and rows, and fails at the end if any row was missed or any run gave no figure. A whole sweep takes about 7 minutes.

| Wire | Supply | Ground |
| --- | --- | --- |
| `0p5n` | 0.5 nH | 0.25 nH |
| `1n` | 1 nH | 0.5 nH |
| `2n` | 2 nH | 1 nH |

The wires' resistances stay at 0.1 ohm and 0.05 ohm. The rows are those of the locked file for the two benches: output power at least 10 dBm, PAE at least 15%, peak thin-oxide device voltage at most 1.98 V, and the quiet bench's output at most -40 dBm.

## Results

The sweep last ran on revision d73cacb, the circuit of the CI run named in `README.md`, and ended with "package sweep: every row met". The output stage is the extracted core with its gate resistance, and every other block is schematic.

| Wire | Corner | quiet pout_dbm | drive pout_dbm | drive pae_pct | drive vstress_v | drive idd_ma | drive hd2_dbc | drive drain_peak_v |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.5 nH | tt | -133.5 | 12.303 | 32.17 | 1.672 | 27.62 | -54.0 | 2.744 |
| 0.5 nH | ff_cold | -159.8 | 13.264 | 34.76 | 1.874 | 29.35 | -54.3 | 3.100 |
| 1 nH | tt | -133.8 | 12.280 | 32.04 | 1.672 | 27.58 | -53.3 | 2.758 |
| 1 nH | ff_cold | -162.9 | 13.232 | 34.52 | 1.874 | 29.33 | -53.3 | 3.112 |
| 2 nH | tt | -134.2 | 12.243 | 31.80 | 1.672 | 27.54 | -50.4 | 2.782 |
| 2 nH | ff_cold | -179.8 | 13.182 | 34.05 | 1.905 | 29.38 | -46.6 | 3.132 |

Every run settled, and no run failed. Output power moves by at most 0.08 dB from 0.5 to 2 nH. The drive stress here is read from the drive enable on. The longer ground wire raises the second harmonic by 4 to 8 dB and the drain peak by 20 to 40 mV, because the drains' common-mode second harmonic returns through it. At 2 nH and ff_cold the worst device reads 1.905 V.

An earlier run on revision d60523a, before the bias, the layout and the pre-driver changed, also met every row, with output power within 0.04 dB from 0.5 to 2 nH.
