# First DRC of the output stage

## Failure

The first full Magic DRC of `pa_core` gave 169 errors of two kinds: n-diffusion in rows 1 and 2 more than 15 um from a p-tap (LU.2), and the negative side's MIM capacitor closer than 2.68 um to the GTN bus on metal 3 (capm.11).

## Cause

The only taps were the ring and the tap rows in the two VSS channels, 17 um from the centre of the array. The capacitors were placed 1.4 um above the top-gate buses, which meets the metal 3 spacing but not the larger MIM-to-metal 3 spacing.

## Fix

A tap row with its own metal 1 tie to the ring runs along the drain channel, between rows 1 and 2. The capacitors moved up by 2 um, and their VSS and top-gate connections were lengthened to reach them.
