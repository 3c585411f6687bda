# Gate track capacitance of the segmented output stage

## Failure

The first drawing of the eight segments a side placed the units in eight columns (N P P N P N N P) of four rows, each row holding units of both sides, with four metal 2 gate tracks (1 um wide) in each of the four gaps between column pairs. GP rose from 88.7 fF to 164 fF and GTP from 116 fF to 185 fF, and the drive bench at ss_hot, with the package made harmless, fell from 10.96 dBm on the previous layout to 9.99 dBm, without any gate resistance.

## Cause

Trial extractions of modified copies showed that the units with their new gate ends carried about 92 fF a gate net, the spines and stubs 17 fF and the tracks and buses 66 fF. Every track ran the height of the array in its gap and crossed eight metal 3 channel straps, so most of its length lay under a strap of another net. Narrowing the tracks to 0.4 um and the buses to 1 um removed only 18 fF.

## Fix

Each row now holds four units of one device, so its gate bars run along the row to tracks at the two edges of the array, outside the channel straps. The straps leave the array over the tracks on metal 4 and metal 5, so that the bottom-gate tracks can run on metal 3 without a crossing. GP now carries 136 fF and the drive bench at ss_hot gives 10.64 dBm without gate resistance. The remaining 0.32 dB against the previous layout comes from the contacts and bars at both ends of every finger, the longer tracks and the larger drain landings, and the pre-driver's tank, which was tuned for 89 fF, was not retuned.
