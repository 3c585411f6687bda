# Loop step at ss_hot

## Failure

In the CI run named in `README.md`, the loopstep bench gave no figure at ss_hot, and the row loop_stability has no value there. The measure stopped with "the envelope of xdut.dp does not respond to the step". The output stage was extracted and every other block was schematic.

The run's waveform shows the drain peak at 2.404 V before the 1 dB drive step and 2.448 V after it, so the envelope moved 0.16 dB. It then drifted down by only 2 mV over 275 ns. The loop's target at 1.62 V is 1.6 VDDA, 2.59 V, so the drain never reaches it and the loop sits at its clamp (most drive) before and after the step. Nothing corrects the step, so there is no excursion past the final value for the measure to take as the first excursion.

## Cause

At ss_hot the output stage is limited by its knee (drain minimum about 0.16 to 0.19 V) and by the 0.16 V drop across the choke, not by the loop. The first circuit had the same clamp at ss_hot (`corner-runs.md`), but there the envelope still moved enough for the measure to print 9.8%. With the pre-driver's tank at 11 nH for the extracted gates, the chain is further into compression, and the envelope barely follows the drive.

## Status

Not fixed. The measure is left as it is, because reporting 0% for a loop that never acts would claim a stability figure that no run showed. The row is on the pending list. The other four corners ring at most 12.8% (ff_cold). A bench that exercises the loop at ss_hot would need a drive level, or a supply, at which the drain can reach its target there. No such run has been made.
