# Drive bench ports

`bench/drive.sp` still instantiates `burst_rf` with its old nine ports, but `burst_rf` now has fourteen (VDDL and both polarities of each enable). `make all` therefore stops at the drive bench's node list (`python3 -m measure.savelist` reports that xdut connects 9 nodes to a 14-port subcircuit). `make build/extracted/cells.done build/save/rail.spice` builds what the rail bench needs in the meantime.
