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

The sweep ran once on revision d60523a and ended with "package sweep: every row met". The output stage is the extracted core, and every other block is schematic.

| Wire | Corner | quiet pout_dbm | drive pout_dbm | drive pae_pct | drive vstress_v | drive idd_ma | drive hd2_dbc |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.5 nH | tt | -117.12 | 12.542 | 33.04 | 1.643 | 28.51 | -60.3 |
| 0.5 nH | ff_cold | -107.78 | 13.517 | 34.01 | 1.770 | 31.89 | -62.4 |
| 1 nH | tt | -117.18 | 12.527 | 32.96 | 1.643 | 28.48 | -59.5 |
| 1 nH | ff_cold | -107.83 | 13.504 | 33.92 | 1.770 | 31.88 | -61.2 |
| 2 nH | tt | -117.30 | 12.501 | 32.82 | 1.643 | 28.42 | -55.8 |
| 2 nH | ff_cold | -107.94 | 13.482 | 33.75 | 1.773 | 31.87 | -55.4 |

Every run settled, and no run failed. Output power moves by at most 0.04 dB from 0.5 to 2 nH. The 1 nH figures equal those of the nominal benches, as they should. The longer ground wire raises the second harmonic by about 4 to 7 dB, because the drains' common-mode second harmonic returns through it.
