# Settled-cycle measurement

The `measure` package turns a bench's waveforms into the figures that signoff judges. signoff runs it as the bench's `post` script after each ngspice run, from the project root, with `SIGNOFF_DIR` set to the run folder. It reads the waveform file `waves.raw` (binary or ascii) and the deck `run.sp` with the files that the deck includes, prints each figure as a `name = number` line, and prints its progress on lines that start with `measure:`.

```
post = "python3 -m measure drive"
```

Any missing, truncated or garbled input, and any record that has not settled, makes it exit with status 1 and a message on stderr that names the test and the amount. It never prints a figure in place of one that it could not measure.

## Settled cycles

The record is resampled with a cubic spline onto 64 points per RF cycle (1.75 GHz), on a grid of whole cycles. Time points closer than 10 fs to the next one are dropped first, because ngspice stacks noisy points at breakpoints (the 52 MHz clock edges, for example) and a spline through them rings by several dB. Each cycle gives the differential fundamental by DFT, and its power into the 100 ohm load is |V1|^2/200.

The read window is ten whole cycles. A record is rejected when the power of two neighbouring cycles in the read window differs by more than 0.05 dB, or when the mean power of the read window differs by more than 0.05 dB from ten cycles that start 44 cycles (25.1 ns) earlier. The second test is needed because a slow tail can move less than 0.05 dB a cycle while still far from its final value. The record must therefore hold at least 54 cycles (31 ns) before the end of the read window.

## Figures

| Bench | Figure | Meaning |
| --- | --- | --- |
| drive | `pout_dbm` | differential fundamental in the last ten cycles of the record |
| drive | `pae_pct` | 100 (Pout - Pin) / Pdc, Pin the available 0 dBm, Pdc from every supply over the read window |
| drive | `hd2_dbc` | differential second harmonic relative to the fundamental |
| drive | `idd_ma` | mean current of every supply over the read window |
| drive | `drain_dc_v`, `drain_min_v` | lowest mean and lowest minimum of the drain nodes in the read window |
| drive | `drain_peak_v` | highest drain voltage in the read window, the regulated drain peak of the worse side |
| drive | `conduction_deg` | with `--stack`: mean share of the read cycles, in degrees, in which the summed bottom-device current of a side exceeds 2% of that cycle's peak, worse side |
| drive | `sharing_v` | with `--stack`: \|peak bottom \|Vgd\| less peak top \|Vds\|\| in the read window, worse side |
| drive | `vstress_v`, `vstress_ns` | largest \|Vgd\|, \|Vgs\| or \|Vds\| of any thin-oxide MOSFET from the rise of `--enable` on (the whole record without it), and its time |
| burst | `vstress_v` | largest \|Vgd\|, \|Vgs\| or \|Vds\| of any thin-oxide MOSFET over the whole record |
| burst | `pout_dbm` | ten cycles ending at least 5 ns before `burst_en` falls |
| burst | `wake_ns` | from the rising 50% crossing of `burst_en` to the start of the first cycle after which every cycle stays within 1 dB of `pout_dbm` |
| burst | `idd_ma` | whole 52 MHz clock cycles from the end of the wake to the end of the read window |
| burst | `sleep_ua` | whole 52 MHz clock cycles ending at the end of the record and starting at least 300 ns after `burst_en` falls |
| burst | `vstress_BLOCK_v` | `vstress_v` of each block (see Device stress) |
| requests | `wake_N_ns` | for the Nth request after the first burst, from the rising 50% crossing of `burst_en` to the start of the first cycle after which every cycle up to 5 ns before its fall stays within 1 dB of `pout_dbm`; a request whose last cycle lies outside that band fails the run |
| requests | `wake_ns` | the longest `wake_N_ns` |
| requests | `pout_dbm` | ten cycles ending 5 ns before `burst_en` falls for the last time, the final power of every request |
| requests | `vstress_v`, `vstress_BLOCK_v` | as for burst, over the whole record |
| quiet | `pout_dbm` | larger of the differential power (over 100 ohm) and the common-mode power (over 25 ohm) in the last 50 ns, every frequency, mean removed |
| loopstep | `ringing_pct` | largest deviation of the drain peak envelope past its final value, on the side opposite the first excursion, as a share of the first excursion |
| loopstep | `settle_ns` | from the drive step until the envelope stays within 0.1 dB of final |

Each drain node is judged on its own in loopstep, and the worse side is printed. The final value is the mean of the last ten cycles, which must pass both settling tests, and the envelope must be inside the 0.1 dB band before the reference cycles start. Crossings of less than 0.001 dB are taken as interpolation noise, so an envelope that only approaches its final value rings 0%.

## Command line

`python3 -m measure BENCH [options]`, with BENCH one of `drive`, `burst`, `requests`, `quiet` and `loopstep`. `python3 -m measure BENCH --help` lists every option.

| Option | Default | Benches |
| --- | --- | --- |
| `--dir` | `$SIGNOFF_DIR` | all |
| `--raw`, `--deck` | `waves.raw`, `run.sp` | all |
| `--rf-ghz` | 1.75 | all |
| `--outputs P,N` | `rfout_p,rfout_n` | drive, burst, requests, quiet |
| `--load` | 100 ohm differential | drive, burst, requests, quiet |
| `--supply SOURCE=VOLTAGE` | `vdda=SIGNOFF_VDD`, `vddd=SIGNOFF_VDDD` | drive, burst |
| `--drains` | `xdut.dp,xdut.dn` | drive, loopstep |
| `--pin-dbm` | 0 | drive |
| `--enable` | none (drive), `burst_en` (burst, requests) | drive, burst, requests |
| `--stack` | off | drive |
| `--guard-ns` | 5 | burst, requests |
| `--clock-mhz`, `--sleep-delay-ns` | 52, 300 | burst |
| `--window-ns` | 50 | quiet |
| `--step-ns` or `--step-node` | none, one is required | loopstep |

A supply's VOLTAGE is a number, the name of an environment variable, or a saved node written `v(vdda_src)`. The branch current `i(SOURCE)` is negative while the source delivers. A source whose mean current shows it absorbing more than 1 nA, and more than 1% of the rms of its current about that mean, fails the run, because that is a polarity or sign error in the deck. A supply that feeds only decoupling through a bond wire carries charge both ways, so its mean may lie a little below zero. With `--step-node`, the step is found as the largest change of the node's per-cycle amplitude and must lie between 0.5 and 1.5 dB.

## Vector names

Names are matched without regard to case. A voltage is found as `v(node)` or as the bare node name, and a branch current as `i(source)` or `source#branch`, which are the forms that ngspice writes. Nodes inside subcircuits carry the instance path, as in `xdut.xcore.midp`. The nodes `0` and `gnd` are ground.

## Device stress

The deck is flattened the way ngspice names its nodes. `run.sp` and every file that it includes are read, except the kit's model files (under `$PDK_ROOT`, outside `libs.ref`), `.lib` lines and `.control` blocks. Every X instance is expanded down to the kit devices, and a subcircuit port takes the name of the node that it is connected to. Devices whose model is `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`, with or without `_lvt`, `_hvt` or the `special_` prefix, are counted, and so are the standard cells' own transistors. Other kit devices are skipped, and an instance of a subcircuit that no file defines fails the run.

A device belongs to the block whose instance lies directly under the bench's top instance (`xdut`), for example `pa_core` or `burst_sequencer`. A subcircuit that only groups blocks is looked through, so `burst_rf` under `burst_driver` gives the blocks `ref_beta`, `bias_replica`, `predriver` and `pa_core`. A subcircuit groups blocks when it holds no thin-oxide MOSFET of its own and instantiates at least two different project subcircuits that hold some. Standard cells are never blocks, so a gate-level netlist is one block. Devices placed directly in the top instance belong to its own type, and devices at the deck's top level to the block `bench`.

Every drain, gate and source node must be in `waves.raw`, so the deck must save them.

## Output stacks

With `--stack`, each drain node's stack is found in the flattened netlist: the top devices are those with a channel terminal on the drain, their other terminal must be one middle node, and the bottom devices are the other devices on that middle node. Their drain currents are read from the vectors `@m.PATH.mMODEL[id]`, the MOSFET inside the kit's subcircuit, which `python3 -m measure.savelist --stack xdut.dp,xdut.dn` adds to a bench's node list. ngspice gives `id` as a magnitude in the channel's own direction, so a device drawn with its source and drain exchanged adds the same current. A missing current or a drain without one clear stack fails the run. The progress output names the worst device of each block and of the run, with its terminal pair, value and time.

## Tests

Run `python3 -m pytest` from the project root. The tests build raw files in Python and run ngspice on the small decks in `tests/cases`, and they need numpy, scipy and pytest (`requirements.txt`).
