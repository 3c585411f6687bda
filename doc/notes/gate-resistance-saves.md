# Gate resistance and the stress measure

## Failure

With the gate resistors in the merged core netlist, the drive bench's post step stopped with `drive: vstress can't run: 16 device nodes are not in waves.raw (xdut.xcore.x0_gate, ...)`.

## Cause

`merge_fingers.py --gate-network` (now `--wiring`) feeds each merged device's gate through its own resistor, so every core device now has an internal gate node (`X0_gate` and so on). The stress measure needs every terminal of every thin-oxide device in the record, and the benches save the nodes listed in `build/save/*.spice`. The Makefile's `saves` targets build those lists from the decks and the schematics in `circuit/`, which know nothing of the new nodes.

## Fix

The save list must be built with the merged core in place of the schematic's, as the burst and rail lists already are with the extracted standard cells:

```
python3 -m measure.savelist bench/drive.sp build/save/drive.spice --cells build/layout/pa_core_merged.spice
```

with `build/layout/pa_core_merged.spice` among the target's prerequisites, for every bench whose measure checks the stress of the core's devices (the drive and burst measures, used by the drive, wake_rf, burst and burst_disturb decks). The runs in `pa-core-layout.md` used a private copy of the drive deck with such a list. The `saves` targets are not changed on this branch, so until they are, the drive, wake_rf and burst benches of `signoff/burst_driver.toml` fail their stress measure on the merged core with its gate resistance.

The ground and drain wiring (`wiring-resistance.md`) moves the core's sources and drains onto inner nodes too (`VSS_GP`, `DP_wiring` and so on), so the drain ports are no longer device terminals. The node lists therefore name them (`--stack xdut.dp,xdut.dn` for the drive bench and `--nodes xdut.dp,xdut.dn` for wake_rf, burst and burst_disturb), and the stack measure finds the top devices of a drain on the core's `PORT_wiring` node when none sits on the port itself.
