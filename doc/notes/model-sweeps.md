# Model sweeps

`make sweeps` fits the model at each corner from the same block runs as the model bench, runs it over drive (-10 to +6 dBm in 1 dB steps, at the corner's supply) and over supply (1.5 to 2.1 V in 50 mV steps, at 0 dBm), and writes `build/sweeps/model_CORNER.csv`. It then runs the RF chain at three points of each sweep (-10, -2 and +6 dBm, and 1.5, 1.8 and 2.1 V) and compares the output power. A check agrees when the model lies within 1 dB of the transistors, the limit of the row model_agreement. The parameters are fitted at the corner's supply only, so the supply sweep shows how far the model carries them. At most two ngspice run at once.

## Run

`make sweeps` was run once at revision eedfd3b and took 1531 s for the five corners. pa_core is its extracted layout and every other block schematic. The target then printed the lines below. It exited with status 0 because its loop did not yet pass a miss on. Since fe9b587 the target fails when any corner misses a check or cannot run.

| Corner | Drive | Supply | Model | Transistors | Error | Check |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -10 dBm | 1.80 V | -0.87 dBm (clamp) | -2.47 dBm | 1.60 dB | misses |
| tt | -2 dBm | 1.80 V | 12.72 dBm (loop) | 12.61 dBm | 0.11 dB | agrees |
| tt | +6 dBm | 1.80 V | 12.72 dBm (loop) | 13.32 dBm | 0.60 dB | agrees |
| tt | 0 dBm | 1.50 V | 11.13 dBm (loop) | 10.53 dBm | 0.60 dB | agrees |
| tt | 0 dBm | 1.80 V | 12.72 dBm (loop) | 13.20 dBm | 0.47 dB | agrees |
| tt | 0 dBm | 2.10 V | 14.07 dBm (loop) | 14.48 dBm | 0.41 dB | agrees |
| ss_cold | -10 dBm | 1.62 V | -5.11 dBm (clamp) | -7.67 dBm | 2.56 dB | misses |
| ss_cold | -2 dBm | 1.62 V | 11.54 dBm (clamp) | 11.54 dBm | 0.01 dB | agrees |
| ss_cold | +6 dBm | 1.62 V | 11.88 dBm (loop) | 12.30 dBm | 0.42 dB | agrees |
| ss_cold | 0 dBm | 1.50 V | 11.21 dBm (loop) | 10.69 dBm | 0.52 dB | agrees |
| ss_cold | 0 dBm | 1.80 V | 12.80 dBm (loop) | 13.10 dBm | 0.29 dB | agrees |
| ss_cold | 0 dBm | 2.10 V | 14.15 dBm (loop) | 14.34 dBm | 0.20 dB | agrees |
| ss_hot | -10 dBm | 1.62 V | -16.69 dBm (clamp) | -16.74 dBm | 0.04 dB | agrees |
| ss_hot | -2 dBm | 1.62 V | 10.38 dBm (clamp) | 9.74 dBm | 0.64 dB | agrees |
| ss_hot | +6 dBm | 1.62 V | 12.00 dBm (loop) | 12.50 dBm | 0.50 dB | agrees |
| ss_hot | 0 dBm | 1.50 V | 11.00 dBm (clamp) | 9.18 dBm | 1.82 dB | misses |
| ss_hot | 0 dBm | 1.80 V | 12.35 dBm (clamp) | 12.79 dBm | 0.44 dB | agrees |
| ss_hot | 0 dBm | 2.10 V | 13.48 dBm (clamp) | 14.27 dBm | 0.79 dB | agrees |
| ff_cold | -10 dBm | 1.98 V | 12.16 dBm (clamp) | 8.66 dBm | 3.49 dB | misses |
| ff_cold | -2 dBm | 1.98 V | 13.43 dBm (loop) | 13.92 dBm | 0.48 dB | agrees |
| ff_cold | +6 dBm | 1.98 V | 13.43 dBm (loop) | 13.95 dBm | 0.52 dB | agrees |
| ff_cold | 0 dBm | 1.50 V | 11.04 dBm (loop) | 11.71 dBm | 0.67 dB | agrees |
| ff_cold | 0 dBm | 1.80 V | 12.61 dBm (loop) | 13.20 dBm | 0.59 dB | agrees |
| ff_cold | 0 dBm | 2.10 V | 13.94 dBm (loop) | 14.37 dBm | 0.43 dB | agrees |
| ff_hot | -10 dBm | 1.98 V | 2.44 dBm (clamp) | -0.79 dBm | 3.22 dB | misses |
| ff_hot | -2 dBm | 1.98 V | 13.27 dBm (clamp) | 12.91 dBm | 0.36 dB | agrees |
| ff_hot | +6 dBm | 1.98 V | 13.43 dBm (loop) | 14.22 dBm | 0.79 dB | agrees |
| ff_hot | 0 dBm | 1.50 V | 11.00 dBm (loop) | 9.09 dBm | 1.90 dB | misses |
| ff_hot | 0 dBm | 1.80 V | 12.59 dBm (loop) | 12.86 dBm | 0.26 dB | agrees |
| ff_hot | 0 dBm | 2.10 V | 13.94 dBm (loop) | 14.48 dBm | 0.53 dB | agrees |

24 of the 30 checks agree. Each corner's command exited with status 1 and printed its worst error as `sweep_error_db` (1.60, 2.56, 1.82, 3.49 and 3.22 dB from tt to ff_hot).

## Misses

At -10 dBm the model reads high at four corners. The gate then swings only 0.22 to 0.24 V, and the pulse is made of the lowest currents of the square law. The law is fitted from VG_C up to the gate's peak at 0 dBm, where large currents weigh most, so its threshold lies below the device's turn-on. At ff_cold the fitted law gives 4.7 mA at VG_C against the 0.39 mA of the core DC curve, which is the largest miss. At ss_hot, where VG_C lies 134 mV below the fitted threshold, the point agrees.

At 1.5 V the model reads 1.8 to 1.9 dB high at ss_hot and ff_hot. The model keeps VG_C, VCAS, the pre-driver's gain and the knee from the corner's own supply, while the transistors move with the supply. Which of them sets the miss was not traced.

At +6 dBm the model holds the loop target, and the transistors read 0.42 to 0.79 dB above it. At 1.8 and 2.1 V and 0 dBm the model reads 0.20 to 0.79 dB low, as it does in the model bench where the loop settles (`../model.md`).
