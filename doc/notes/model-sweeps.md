# Model sweeps

`make sweeps` fits the model at each corner from the same block runs as the model bench, runs it over drive (-10 to +6 dBm in 1 dB steps, at the corner's supply) and over supply (1.5 to 2.1 V in 50 mV steps, at 0 dBm), and writes `build/sweeps/model_CORNER.csv`. It then runs the RF chain at three points of each sweep (-10, -2 and +6 dBm, and 1.5, 1.8 and 2.1 V) and compares the output power. A check agrees when the model lies within 1 dB of the transistors, the limit of the row model_agreement. The parameters are fitted at the corner's supply only, so the supply sweep shows how far the model carries them. At most two ngspice run at once.

## Run

`make sweeps` was last run at revision 390cb31, the circuit with the lower swing-loop target of `loopstep-ss-hot.md`, and took 1457 s for the five corners. pa_core is its extracted layout and every other block schematic. The later short of the detector to its reference during the wake (`wake-ss-cold.md`) acts only before en_drv, which the sweeps' transistor runs raise at 10 ns, so it does not change their settled figures. The target printed the checks below, and failed with "model sweeps missed or failed at: tt ss_cold ss_hot ff_cold ff_hot", because every corner missed at least one check. The curves in `doc/plots/model_drive.png` and `model_supply.png` come from this run (`python3 doc/plots.py sweeps`).

| Corner | Drive | Supply | Model | Transistors | Error | Check |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -10 dBm | 1.80 V | -0.91 dBm | -2.46 dBm | 1.55 dB | misses |
| tt | -2 dBm | 1.80 V | 11.96 dBm | 12.37 dBm | 0.40 dB | agrees |
| tt | +6 dBm | 1.80 V | 11.96 dBm | 12.86 dBm | 0.90 dB | agrees |
| tt | +0 dBm | 1.50 V | 10.36 dBm | 10.40 dBm | 0.03 dB | agrees |
| tt | +0 dBm | 1.80 V | 11.96 dBm | 12.56 dBm | 0.59 dB | agrees |
| tt | +0 dBm | 2.10 V | 13.31 dBm | 13.95 dBm | 0.63 dB | agrees |
| ss_cold | -10 dBm | 1.62 V | -5.15 dBm | -7.65 dBm | 2.50 dB | misses |
| ss_cold | -2 dBm | 1.62 V | 11.19 dBm | 11.38 dBm | 0.19 dB | agrees |
| ss_cold | +6 dBm | 1.62 V | 11.19 dBm | 11.80 dBm | 0.61 dB | agrees |
| ss_cold | +0 dBm | 1.50 V | 10.51 dBm | 10.61 dBm | 0.10 dB | agrees |
| ss_cold | +0 dBm | 1.80 V | 12.11 dBm | 12.54 dBm | 0.43 dB | agrees |
| ss_cold | +0 dBm | 2.10 V | 13.46 dBm | 13.88 dBm | 0.42 dB | agrees |
| ss_hot | -10 dBm | 1.62 V | -17.45 dBm | -16.72 dBm | 0.73 dB | agrees |
| ss_hot | -2 dBm | 1.62 V | 10.34 dBm | 9.69 dBm | 0.65 dB | agrees |
| ss_hot | +6 dBm | 1.62 V | 10.90 dBm | 11.71 dBm | 0.81 dB | agrees |
| ss_hot | +0 dBm | 1.50 V | 10.23 dBm | 9.13 dBm | 1.10 dB | misses |
| ss_hot | +0 dBm | 1.80 V | 11.83 dBm | 12.19 dBm | 0.36 dB | agrees |
| ss_hot | +0 dBm | 2.10 V | 13.18 dBm | 13.68 dBm | 0.50 dB | agrees |
| ff_cold | -10 dBm | 1.98 V | 12.18 dBm | 8.68 dBm | 3.51 dB | misses |
| ff_cold | -2 dBm | 1.98 V | 12.90 dBm | 13.50 dBm | 0.59 dB | agrees |
| ff_cold | +6 dBm | 1.98 V | 12.90 dBm | 13.61 dBm | 0.70 dB | agrees |
| ff_cold | +0 dBm | 1.50 V | 10.52 dBm | 11.09 dBm | 0.57 dB | agrees |
| ff_cold | +0 dBm | 1.80 V | 12.08 dBm | 12.75 dBm | 0.66 dB | agrees |
| ff_cold | +0 dBm | 2.10 V | 13.41 dBm | 14.01 dBm | 0.60 dB | agrees |
| ff_hot | -10 dBm | 1.98 V | 2.45 dBm | -0.78 dBm | 3.22 dB | misses |
| ff_hot | -2 dBm | 1.98 V | 12.54 dBm | 12.88 dBm | 0.34 dB | agrees |
| ff_hot | +6 dBm | 1.98 V | 12.54 dBm | 13.84 dBm | 1.30 dB | misses |
| ff_hot | +0 dBm | 1.50 V | 10.10 dBm | 9.04 dBm | 1.07 dB | misses |
| ff_hot | +0 dBm | 1.80 V | 11.71 dBm | 12.44 dBm | 0.73 dB | agrees |
| ff_hot | +0 dBm | 2.10 V | 13.06 dBm | 13.95 dBm | 0.89 dB | agrees |

23 of the 30 checks agree. The worst errors (`sweep_error_db`) are 1.55, 2.50, 1.10, 3.51 and 3.22 dB from tt to ff_hot.

An earlier run at revision eedfd3b, on the circuit before the loop's target was lowered, gave 24 of 30 and failed the same way at -10 dBm and at 1.5 V (ss_hot 1.82 dB, ff_hot 1.90 dB).

## Misses

At -10 dBm the model reads high at four corners. The gate then swings only 0.22 to 0.24 V, and the pulse is made of the lowest currents of the square law. The law is fitted from VG_C up to the gate's peak at 0 dBm, where large currents weigh most, so its threshold lies below the device's turn-on. At ff_cold the fitted law gives 4.7 mA at VG_C against the 0.39 mA of the core DC curve, which is the largest miss. At ss_hot, where VG_C lies 134 mV below the fitted threshold, the point agrees.

At 1.5 V the model reads 1.10 and 1.07 dB high at ss_hot and ff_hot (1.8 to 1.9 dB in the earlier run). The model keeps VG_C, VCAS, the pre-driver's gain and the knee from the corner's own supply, while the transistors move with the supply. Which of them sets the miss was not traced.

At +6 dBm the model holds the loop target, and the transistors read 0.61 to 1.30 dB above it, which misses at ff_hot. At 1.8 and 2.1 V and 0 dBm the model reads 0.36 to 0.89 dB low, as it does in the model bench where the loop settles (`../model.md`).
