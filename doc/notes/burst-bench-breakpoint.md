# Burst bench abort at a clock breakpoint

## Symptom

With a step limit of 10 ps, `bench/burst.sp` stopped at 48.077 ns with "Timestep too small, timestep = 1.25e-23: trouble with node ven#branch". That instant is the start of the third falling CLK edge. The abort did not depend on the integration method or on rshunt.

## Cause

Nothing in the circuit moves at that instant. The sequencer's clock gate is closed, every receiver input is static, and VDDL drifts by less than 1 mV per 10 ns. The abort was reduced step by step in decks outside the bench:

| Deck | Result |
| --- | --- |
| whole bench | aborts at 48.077 ns |
| analog blocks removed | aborts at 48.077 ns |
| regulator replaced by a 1.37 V source | aborts at 48.077 ns |
| sequencer removed as well | aborts at 48.077 ns |
| one `level_in` alone with its input held at 0 V, CLK source connected to nothing | aborts at 48.077 ns |
| the same, CLK source removed | runs to the end |
| the same, CLK source delayed by 1 ps | aborts at 48.078 ns |
| the same, step limit 9.9 ps | runs to the end |
| whole bench, abstol 1e-10 | runs past 52 ns |

The last accepted time point lies a few ulps short of the breakpoint, because the 10 ps steps after the rising edge at 38.462 ns add up to exactly the breakpoint's distance. ngspice then tries the remaining step of about 1e-23 s, and at that step the companion conductances (C/h) turn the rounding error of the device charges into currents far above abstol. Newton iteration cannot meet the tolerance on the 50 ohm source branch, and the step is cut below its minimum. The circuit only decides whether Newton happens to converge on such a step (removing the receiver's latch pmos XMP1 let the isolated deck pass), so it is a fault of the bench's time grid and not of the design.

## Fix

The bench limits the step to 9.9 ps, so the summed time no longer lands on the CLK breakpoints. The 10 ps print step and every stimulus are unchanged. A different step limit or clock period can bring the abort back at another edge.
