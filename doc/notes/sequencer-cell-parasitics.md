# Standard cells without junction areas

## Failure

In the first burst runs the sequencer's worst device read |Vds| of 2.05 to 2.07 V at ss_hot and ss_cold, where the supply is 1.62 V, and 2.42 V at ff_cold. Each was an inner node of a series stack (an or3 and a nor2).

## Cause

The kit's cell SPICE (sky130_fd_sc_hd.spice) gives no ad, as, pd or ps, so the inner nodes of series stacks carry almost no capacitance and are thrown around by gate coupling.

## Fix

The sequencer's cells are simulated from their extracted layouts (`parasitics = "c"` on each cell in `signoff/burst_driver.toml`), which carry junction areas and wiring capacitance. `make` extracts them with `signoff extract`, and the stress measure's node list is taken from those netlists.
