# Measurement: first excursion of the loop step

## Cause

The loop step's first excursion was first taken as the largest deviation from the final envelope after the step. The drain envelope lags the drive by one or two RF cycles, so the first cycles after the step still sit at the old level. At tt the old level lies 34 mV below final and the overshoot 28 to 29 mV above it, which is nearly the same size.

## What was seen

On the first loopstep run at tt, `xdut.dp` took its overshoot (+28.5 mV) as the first excursion and read 28.6% ringing, while `xdut.dn` took the old level (-29.6 mV) and read 98.8%, which is the open-loop overshoot and not the ringing of the swing loop.

## Fix

`measure/benches.py` takes the first excursion past final in the direction that the step moved the envelope from its level over the ten cycles before the step. Only when the envelope never passes final in that direction is the largest deviation used. Both sides then read 28.6% and 27.7% on the same record. `tests/test_measure_quiet_loopstep.py::test_loopstep_old_level_is_not_the_first_excursion` covers a record whose old level lies 120 mV from final with a 100 mV overshoot.
