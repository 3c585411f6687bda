# Numerical tolerance of the drive bench

A binding figure must not move by more than 0.02 dB when reltol is made ten times tighter. `make reltol` runs the drive bench at ss_hot, where the output power has the least margin, at the configured reltol of 1e-3 and at 1e-4, with nothing else changed. It ran once on revision 1818cba, in the package and on the merged core with its gate resistance.

| reltol | pout_dbm | pae_pct | drain_peak_v |
| --- | --- | --- | --- |
| 1e-3 | 10.6404 | 27.143 | 2.3764 |
| 1e-4 | 10.6409 | 27.148 | 2.3764 |

The two agree within 0.0005 dB, so the benches stay at 1e-3. Only ss_hot was compared.
