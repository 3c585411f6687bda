# Model iteration and fits

## Failures

1. The first triode iteration of `model/pa_class_c.va` kept a bracket and a secant step on the fundamental alone, and took the mean, the quadrature part and the harmonics unrelaxed from the last pass. With the stage of `tests/test_model.py` at 0.65 V of gate drive, open loop and 1024 points a cycle, it stopped at I1 = 17.10 mA for 24, 60 and 150 passes, while its mean current moved from 12.1 to 18.3 mA with the pass count. A direct damped iteration of the same law on 4096 points gives 19.03 mA and 12.28 mA.
2. The compiled model's operating point failed in ngspice (gmin stepping, source stepping and the transient operating point all failed). The first Newton iteration starts with every node at 0 V, so the supply power was zero and the PAE output divided zero by zero. The NaN then stayed in the matrix.
3. Under the planted loop-divider fault the detector difference of the bias deck stayed negative at all three sampled amplitudes (-170 to -96 mV at ff_hot), and the model bench stopped without a figure.

## Causes

1. The bracket closed on a fundamental that was computed with harmonics and a drain DC level from an earlier waveform, so the pass count decided where it stopped.
2. The PAE expression had no guard against a zero supply.
3. The crossing was only interpolated between the sampled drain amplitudes (0.55, 0.68 and 0.8 of the supply).

## Fixes

1. Every coefficient is now relaxed towards its new value together, with a factor that starts at 0.5 and is halved when the fundamental moves more than in the pass before. With 40 passes the model gives 19.029 mA at 0.65 V, and the test holds it within 0.2% of the direct iteration at 0.45, 0.65 and 0.8 V.
2. The supply power is limited to at least 1 pW before the division. The operating point then converges in a few iterations, and one model run takes under 0.1 s.
3. Outside the sampled amplitudes the crossing is taken on the line through the two nearest points, up to twice the sampled span away, and the bench says so in its progress output. With the fault at ff_hot it gives 1.12 of the supply, which the stage cannot reach, so the model reports the clamp.
