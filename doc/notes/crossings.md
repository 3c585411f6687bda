# Runs at the crossings of the specification's ranges

The five locked corners pair slow devices with high resistors and capacitors and fast devices with low ones, always at the matching end of the supply. These runs pair them the other way, once, outside CI. The corners are in `sweeps/crossings.toml`, and `make crossings` runs each block's shortest bench at each of them.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| x_ss_cold_typical_passives | ss | 1.62 V | -40 C | typical |
| x_ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| x_ff_high_passives | ff | 1.98 V | -40 C | high |
| x_ss_low_passives | ss | 1.62 V | 85 C | low |

## Results

Each figure comes from one `signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0` run, with the output stage simulated from its extracted layout (merged fingers) and the pre-driver's tank at 11 nH.

| Bench | Figure | Row's limit | x_ss_cold_typical_passives | x_ff_hot_low_supply | x_ff_high_passives | x_ss_low_passives |
| --- | --- | --- | --- | --- | --- | --- |
| startup | time_ns, worst case | at most 100 | 63.7 | 18.0 | 20.0 | 21.0 |
| quiet | pout_dbm | at most -40 | -132.7 | -127.3 | -98.8 | -147.4 |
| drive | pout_dbm | at least 10 | 12.38 | 11.09 | 13.71 | 10.61 |
| drive | pae_pct | at least 15 | 35.3 | 29.1 | 33.1 | 27.9 |
| drive | vstress_v | | 1.625 | 1.518 | 1.917 | 1.605 |
| rail | vddl_min_v | at least 1.24 | 1.213 | 1.232 | 1.512 | 1.232 |
| rail | vddl_max_v | at most 1.55 | 1.255 | 1.259 | 1.537 | 1.259 |
| rail | droop_mv | at most 20 | 32.6 | 6.5 | 3.8 | 8.9 |
| rail | sleep_ua | at most 3 | 2.71 | 3.02 | 4.33 | 2.90 |
| rail | ramp_us | at most 2 | 1.130 | 1.015 | 0.868 | 1.044 |
| rail | clk_delay_ns | at most 3 | 1.89 | 0.82 | 0.52 | 1.33 |

Every row of the RF chain and the reference holds at every crossing. The logic rail misses the same rows there as at the locked corners, and for the same reason: at 1.62 V VDDL sits about 20 mV above the 1.24 V floor and falls below it during the burst (32.6 mV of droop at ss and -40 C), and the regulator with the boundary draws 3.0 to 4.3 uA with the clock running at the fast crossings. These rows stay on the pending list with the locked corners' figures. The lowest output power is at ss with low resistors and capacitors (10.61 dBm), 0.6 dB below the locked ss_hot corner. The low MIM value there raises the pre-driver's tank frequency, so the drive at the output gates falls. This margin is the smallest of any run and is kept in mind for any further change of the pre-driver or the gate wiring, but no row was added for it because the locked ss_hot corner is within 0.7 dB of it and is run in CI.

## Failure found

The first startup run at x_ss_cold_typical_passives showed no reference current at all (0.034 uA after the wake). The locked ss_cold corner failed the same way. The start-up pull-up (Mpull, a diode from EN_BIAS_L) lifts `kick` only to a threshold below VDDL, 1.26 V at ss_cold, and the start-up device's threshold at -40 C is nearly as high. Both devices are now nfet_01v8_lvt, and the reference starts within 64 ns at ss_cold.
