# Runs at the corners for findings 1, 4 and 7

These runs answer review findings 1, 4 and 7 for the first whole circuit, on the schematic. The drive and burst figures come from the CI `signoff run` whose results are in `README.md`. The run with the drive off was made outside CI.

## Output power spread (finding 1)

With the swing loop closed, the drive bench gave 11.2 dBm at ss_hot and 13.6 dBm at ff_cold. The spread of 2.4 dB is well inside the 6 to 9.5 dB that the plan feared open loop. At ss_hot the loop sits at its clamp, because the drain cannot reach 1.6 times VDDA above the stack's knee (drain minimum 0.21 V), so ss_hot is limited by the knee and its margin to 10 dBm is 1.2 dB.

At ff_cold the first version of the loop moved VG_C. It limit-cycled and took the gate 0.7 V below ground, and the bottom device's |Vgd| reached 2.25 V in the burst bench. The loop now moves the drive (see `swing-loop.md`). In the drive bench at ff_cold the largest stress of the output stage is then 2.15 V, on the top device in the first 20 ns of the run, where the loop starts from its clamp. In the burst bench it is 2.12 V in the first cycles after en_drv, for the same reason. Once the loop has acted, from 100 ns in the drive record and from 400 ns in the burst record, the output stage's worst is 1.77 V. The output stage therefore needs a start value below its clamp, which is the second review's case B2.

## Supply and logic stress (finding 7)

The burst bench at ff_cold, in the same CI run, gave these worst devices:

| Block | Worst | Device and pair | When |
| --- | --- | --- | --- |
| burst_sequencer | 2.34 V | or3 cell, inner pfet, \|Vds\| | a clock edge during the wake |
| bias_replica | 2.21 V | VB_PRE current source, \|Vds\| | 2 ns after en_bias |
| ref_beta | 2.17 V | IREF_PRE output, \|Vds\| | 1 ns after en_bias |
| pa_core | 2.12 V | top device, \|Vds\| | first cycles after en_drv |
| predriver | 2.01 V | footer, \|Vgs\| | en_drv falling |

The supply itself does not ring: it is fed through 0.1 ohm and decoupled. The standard cells do overshoot their rail, as the review feared, and by more than expected: the inner node of a series stack floats when both devices are off and is pumped about 0.33 V past the rail by the next input edge, at every corner. At tt the sequencer's worst device reads 2.13 V. In the bias blocks, the mirror gates falling at wake couple VB_PRE and the IREF nodes 0.13 to 0.24 V below ground while nothing holds them. Every device that sits across a 1.98 V rail, such as an enable input, also reads 1.980 to 1.983 V from a fraction of a millivolt of coupling. The row stays open until the logic and the enables run from a lower internal rail.

## Sleep current with the drive off (finding 4)

A copy of the burst bench with the source amplitude set to zero was run at ff_hot (record to 1000 ns, burst_en falling at 585 ns, 75 ohm network). The current over the five clock cycles from 904 ns was 1.12 uA (VDDA 0.27 uA, VDDD 0.85 uA), the same as with the drive running, so the drive's rectification adds nothing once the footer is open.
