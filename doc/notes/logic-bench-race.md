# Logic bench race at the clock edge

## Failure

After the settle sweep gained its explicit count of edges to en_drv, the logic bench reported 48 failures on the unchanged sequencer. Each burst in the settle sweep, the gap cases and the reset cases ended one clock edge earlier in the design than in the bench's reference model (en_drv low while the model was still in its burst state).

## Cause

Those cases dropped burst_en right after `@(posedge clk)`, in the same time step as the clock edge. The reference model and the design's synchroniser then sampled burst_en in the same step, and which of them saw the old level depended on Icarus's order of events. The earlier version of the bench passed only because that order happened to favour it.

## Fix

burst_en never moves on a clock edge in the bench. Requests that end after a count of edges now drop 3.3 ns after the edge. The burst at every clock phase and the short pulses already started 0.3 ns or more after an edge.

## Checks of the bench

The logic bench (`rtl/logic_bench.sh`, run by `make logic` and by the `logic` bench of `signoff/burst_driver.toml`) was run on three copies of the sequencer, outside CI:

| Copy | failures | unknown_outputs |
| --- | --- | --- |
| as built | 0 | 0 |
| settle compared one state early (`tests/faults/settle_early.patch`) | 355 | 0 |
| clock gate opened by burst_en and the active state only (case B5 undone) | 9 or more | 0 |
| active and drive flip-flops without reset | not read | 1 or more from 2 ns on |
