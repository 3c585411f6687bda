# Stack sharing at ss_cold

## Failure

After the pre-driver's bias was raised for ss_hot (`ss-hot-power-drawn-gates.md`), the drive bench at ss_cold read sharing_v = 0.153 V against the 0.15 V row. The top device's peak |Vds| was 1.431 V and the bottom device's peak |Vgd| 1.278 V. At ss_cold the VCAS pull-down is off, so VCAS sits at VDDA and cannot rise further to lift the middle node.

## Attempts

Each is one drive run at the corners shown, in the package (the circuit of revision 1818cba with XRL2 at the length shown). XRL2 sets the loop's target.

| XRL2 length | ss_cold sharing_v | ss_cold pout_dbm | ss_hot pout_dbm | ff_hot pout_dbm | ff_cold drive / wake_rf vstress_v |
| --- | --- | --- | --- | --- | --- |
| 33.0 um | 0.165 | 10.89 | 10.47 | 12.46 | not run |
| 33.6 um | 0.160 | 11.03 | 10.54 | 12.56 | not run |
| 34.3 um (before) | 0.153 | 11.19 | 10.60 | 12.62 | 1.870 / 1.943 |
| 35.0 um (kept) | 0.145 | 11.34 | not run | not run | 1.874 / 1.945 |

A lower target makes the sharing worse: the bottom device's |Vgd| grows faster with the swing than the top device's |Vds|, because the gate swing grows with the drive while the top gate follows a fixed share of the drain. XRL2 is therefore 2% longer, which raises the drain peak about 25 mV at ss_cold and adds 4 mV at ff_cold's worst device. The margin at ss_cold is 5 mV. A larger one needs C_CAS to change with the corner or a VCAS above VDDA, and neither was tried.
