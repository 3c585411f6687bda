# Gear against trapezoidal integration

Every bench runs with `method=gear`, which damps the numerical ringing of the lightly damped output network (see `burst-runtime.md`). Gear also damps a real high-Q tank a little, so the drive bench was run once at tt with each method to see whether the figures move.

The runs used `signoff sim CONFIG drive --corner tt` on revision be27d37 (the first whole circuit, schematic), once with the project's options and once with `method=trap` in a scratch copy of the configuration. Each run also simulated the eight mismatch samples.

| Figure | Gear | Trapezoidal | Difference |
| --- | --- | --- | --- |
| pout_dbm | 12.998 | 13.008 | 0.010 dB |
| pae_pct | 35.201 | 35.237 | 0.036 points |
| idd_ma | 29.895 | 29.940 | 0.045 mA |
| vstress_v | 1.8146 | 1.8156 | 1.0 mV |
| hd2_dbc, worst of 8 samples | -56.44 | -56.33 | 0.11 dB |
| pout_dbm, 8 samples | 12.617 to 13.444 | 12.637 to 13.458 | at most 0.020 dB |

Gear reads the output power 0.01 dB and the PAE 0.04 points low, well inside the 0.1 dB and 0.5 points that were set as the bar for this comparison. Both runs took 3 min 13 s of wall time. The comparison was not repeated at the other corners.

The pair was run again, without mismatch samples, on the second version (revision d42fde9, with the 11 nH pre-driver tank and the extracted output stage, `--samples 0`):

| Figure | Gear | Trapezoidal | Difference |
| --- | --- | --- | --- |
| pout_dbm | 13.197 | 13.203 | 0.006 dB |
| pae_pct | 34.787 | 34.811 | 0.024 points |
| idd_ma | 31.743 | 31.767 | 0.024 mA |
| vstress_v | 1.6821 | 1.6826 | 0.5 mV |
