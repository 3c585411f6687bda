# Class-C output stage model

`model/pa_class_c.va` is a behavioural model of the output stage, written in Verilog-A and compiled with OpenVAF (`make model`, into `build/model/pa_class_c.osdi`). From the drive amplitude, the supply and a set of fitted parameters it computes the drain current pulse of one side, its Fourier coefficients, the drive at which the swing loop settles, the output power and the PAE. It follows "RF CMOS Class C Power Amplifiers for Wireless Communications" (R. S. Narayanaswami, 2001), sections 3.4.1 (The Initial Estimate) and 3.4.2 (Iterating to reach final value). The model is purely algebraic and continuous in time, so you can run it in an operating point, a DC sweep or a transient.

## Equations

Each side's gate carries VG + VA cos(theta). The stack of one side follows a first-order law with the square-law coefficient K, the threshold VT and a triode entry at Vds = knee (Vgs - VT):

    i = K Vov^2                                  Vds >= knee Vov
    i = K (Vov^2 - (Vov - Vds/knee)^2)           0 <= Vds < knee Vov

The saturation-only estimate is the closed-form Fourier series of K (VG + VA cos(theta) - VT)^2 over the conduction angle 2 phi, with cos(phi) = (VT - VG) / VA. The model then iterates on triode entry. Each pass builds the drain waveform from the current's first three harmonics and the drain load at those harmonics,

    vd(theta) = VDD - rdc I0 - Re( sum over n of Z(n f0) In exp(j n theta) )

and integrates the current that this waveform allows over 128 points a cycle. Every coefficient is moved towards its new value by a relaxation factor. The factor starts at 0.5 and is halved whenever the fundamental moves more than in the pass before, so that a pass that overshoots the settled waveform cannot start an oscillation. With forty passes the model agrees within 0.2% with a direct iteration on a 4096-point grid (`tests/test_model.py`).

The swing loop holds the drain's peak above its mean at swing times the supply. The model first tries the pre-driver's clamp (VA = gain times the source amplitude). If the peak stays below the target there, the model reports the clamp. Otherwise it bisects VA (32 steps) for the target. Output power is eta r1 |I1|^2 from both sides, and PAE is (Pout - Pin) / Pdc with Pdc = VDD (2 I0 + ibias + ipre (VA / VAclamp)^2). The pre-driver's current is scaled as a square law of its drive, which no block run checks.

## Ports

| Port | Direction | Meaning |
| --- | --- | --- |
| `drive` | input | source amplitude of each side, in V (0.447 V is 0 dBm available from 100 ohm differential) |
| `supply` | input | VDDA, in V |
| `i0` | output | mean drain current of one side, in A (as V) |
| `i1`, `i2` | output | cosine coefficients of the fundamental and second harmonic of one side's current, in A (as V) |
| `pout` | output | differential output power, in dBm |
| `pae` | output | power-added efficiency, in % |
| `va` | output | settled gate amplitude of each side, in V |
| `angle` | output | conduction angle, in degrees |
| `clamp` | output | 1 when the loop sits at its clamp, else 0 |

## Parameters

Every parameter without a default must be set, and the model stops the simulation with a message when one is left out or out of range.

| Parameter | Meaning | Block run |
| --- | --- | --- |
| `k`, `vt` | square law of one side's stack | `core_dc`: pa_core DC curves at Vds = VDDA, fitted from VG_C to VG_C + VA |
| `knee` | triode entry | `core_dc`: the same curves below VDDA, with k and vt held |
| `vg` | class-C gate bias | `bias`: VG_C of ref_beta and bias_replica |
| `gain` | gate amplitude per source volt at the clamp | `predriver`: pre-driver into pa_core and match_net, replica outputs held, 0 dBm |
| `r1` to `x3` | drain load of one side at f0, 2 f0 and 3 f0 | `network`: AC run of match_net with pa_core at its bias |
| `rdc` | choke resistance | `network`: operating point with unequal drain currents |
| `eta` | share of the drain's fundamental power that reaches the load | `network` |
| `swing` | loop target, peak above mean per volt of supply | `bias`: detector difference at three sine amplitudes, zero crossing |
| `ipre`, `ibias` | pre-driver current at the clamp, bias and reference current | `predriver`, `bias` |
| `triode`, `loop` | 0 gives the saturation estimate, or the open loop at the clamp (default 1) | |
| `points`, `triode_steps`, `loop_steps` | points a cycle and iteration counts (128, 40, 32) | |

## Model bench

The `model` bench of `signoff/burst_driver.toml` runs `python3 -m model.bench` at every corner. The script writes its own small decks into `$SIGNOFF_DIR` around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every block is simulated as signoff sees it (pa_core from its merged extraction). In the core DC curves the top gate follows the drain by the share that the network run measures, as it does at RF. The script fits the parameters, runs the compiled model once, and runs the RF chain once at 0 dBm in the deck of `bench/drive.sp` with its supplies at the pins (450 ns, settled-cycle power from the `measure` package). It prints these figures:

| Figure | Meaning |
| --- | --- |
| `pout_dbm`, `pae_pct`, `drive_v` | transistors: output power, PAE and gate amplitude of each side |
| `model_pout_dbm`, `model_pae_pct`, `model_drive_v` | the same from the model |
| `model_conduction_deg`, `model_clamp` | conduction angle and clamp flag of the model |
| `core_idle_ua` | one side's stack current at VG_C and Vds = VDDA, from the core DC curves |
| `pout_error_db` | \|model_pout_dbm - pout_dbm\|, held to 1 dB by the row model_agreement |

Any failed simulation, measurement or fit makes the script exit with status 1 and print no figure. Nothing is kept between runs. At most two ngspice run at once: the chain beside the bias deck, then the pre-driver beside the small decks.

You can run one corner while working on the model:

```
make all && signoff sim signoff/burst_driver.toml model --corner tt --samples 0
```

## Results

From the model bench in the CI run of revision 8ea796a (`signoff run signoff/burst_driver.toml`). The CI run of f929442 named in `README.md` printed the same figures, in 113 to 153 s a corner. pa_core is its extracted layout and every other block is schematic. The time is the wall time of one run, as the script printed it, with two ngspice in parallel beside the rest of CI.

| Corner | pout_dbm (transistors) | model_pout_dbm | pout_error_db | drive_v | model_drive_v | pae_pct | model_pae_pct | model_conduction_deg | model_clamp | Time |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 12.558 | 11.963 | 0.594 | 0.596 | 0.489 | 33.14 | 37.89 | 171.2 | 0 | 98 s |
| ss_cold | 11.569 | 11.189 | 0.380 | 0.590 | 0.517 | 32.30 | 37.66 | 164.3 | 0 | 90 s |
| ss_hot | 10.989 | 10.903 | 0.087 | 0.690 | 0.630 | 28.83 | 35.08 | 154.9 | 0 | 93 s |
| ff_cold | 13.531 | 12.903 | 0.628 | 0.450 | 0.278 | 34.16 | 36.03 | 240.2 | 0 | 98 s |
| ff_hot | 13.395 | 12.542 | 0.853 | 0.646 | 0.500 | 32.44 | 34.71 | 183.8 | 0 | 82 s |

The row model_agreement is met at every corner, with the least margin at ff_hot (0.85 dB). The model reads 0.09 to 0.85 dB low wherever the loop settles, and the loop now settles at every corner, ss_hot included. The detector is characterised with a sine, but the chain's drain carries a second harmonic, so its peak lies closer to its mean when the loop balances than the sine's does. The model holds the sine's target and reaches it with less drive and less fundamental. The model's PAE is 2 to 6 points high, because the square law underestimates the mean current of the short-channel stack. At ff_cold VG_C lies above the fitted threshold, and the stage conducts for 240 degrees (`notes/class-c-bias-ff-cold.md`).

An earlier set of runs at revision f639199, on the circuit before the loop's target was lowered, gave errors of 0.28 to 0.50 dB, with the model and the transistors both at the clamp at ss_hot.

`make sweeps` runs the model over drive and supply and checks it against the transistors (`notes/model-sweeps.md`).
