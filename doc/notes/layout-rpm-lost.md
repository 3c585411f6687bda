# Poly resistors lost in the layout GDS

## Failure

The first LVS of `pa_core` found two res_generic_po in the layout and two res_high_po in the schematic.

## Cause

The layout script ran Magic's full DRC before writing the GDS. Loading the DRC style also loads its own CIF output style, which writes no RPM layer (86/20), so the high-resistance implant was missing from the GDS and the resistors read back as plain poly.

## Fix

`layout/pa_core.tcl` writes the GDS first and runs the DRC afterwards. If you add steps, keep `gds write` ahead of `drc style`.
