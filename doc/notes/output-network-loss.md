# Output network loss

## Failure

The first output network had a 6 nH choke, a 0.86 pF shunt MIM and a 4.35 nH series inductor behind a 7.3 pF blocking capacitor. An AC run of the network alone (a 1 A current into the drain, 50 ohm to ground at the output) at tt showed 65.5 + j13.4 ohm at the drain and only 78% of the drain power in the load, a loss of 1.08 dB against the plan's 0.6 dB. With Q = 8 every inductor loses Q_loaded/8 of the power: the choke about 12% and the series inductor about 11%.

## Cause

The plan's 0.5 dB assumed a lower-Q choke share. A choke of at most 7 nH has a parallel loss of at most 8 times 77 ohm, which is already 12% of a 75 ohm load.

## Fix

A high-pass section (shunt choke, series MIM) was also tried. It lost only 0.49 dB, but it left the drain without a harmonic short. The drain then dipped to 0.33 V while peaking at only 2.5 V, and the output was no higher. The low-pass section was kept, with a 10 nH choke (880 ohm of parallel loss), a 1.3 pF shunt MIM, a 4.2 nH series inductor and an 11 pF blocking MIM. With 0.35 pF of drain capacitance it presents 74.6 - j2.6 ohm a side at 1.75 GHz and loses 0.85 dB (AC run of match_net alone at tt). A first version with a 3.4 nH series inductor lost only 0.72 dB but presented 65 ohm, below the specification's 150 ohm differential. The series MIM also keeps VDDA off a load that is returned to ground. The stage was widened instead (see `output-stage-width.md`), so the power rows hold with the loss. The choke's series resistance of 13.7 ohm drops the drain DC to 1.45 V at ss_hot, which the drive bench prints as `drain_dc_v`.
