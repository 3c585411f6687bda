# Device stress

The locked row `device_stress` holds the peak |Vgd|, |Vgs| and |Vds| of every thin-oxide device of the whole IP, standard cells included, over sleep, wake, burst and the return to sleep (`burst.vstress_v`). The first circuit missed it at tt (2.13 V), ff_cold (2.34 V) and ff_hot (2.27 V). The second version of the design answers each cause that those runs traced.

| Cause in the first circuit | Worst | Fix |
| --- | --- | --- |
| Kit cells pump their inner stack nodes about 0.33 V past a 1.8 V or 1.98 V rail | 2.34 V, or3 cell, ff_cold | Sequencer on VDDL (about 0.78 VDDD), no cells with series pmos stacks |
| Thin devices held across the whole 1.98 V rail read the rail plus coupling | 1.980 to 2.008 V | Rail-to-rail nodes on thick devices only, thin switches on VDDL-level enables, bias branches behind thick headers |
| Mirror gates falling at wake kicked VB_PRE and IREF below ground | 2.21 V, XMP5, ff_cold | Local rails behind delayed headers, XMP5's gate fed through 20 kohm |
| The swing loop started from its clamp | 2.12 V, output stage, ff_cold | Soft start keyed to en_drv |

## Results

Burst bench, output stage from its extracted layout (merged fingers), one `signoff sim signoff/burst_driver.toml burst --corner C --samples 0` run at each corner. The regulator in these runs had the first version of its burst boost.

| Block | tt | ff_cold | ff_hot |
| --- | --- | --- | --- |
| whole IP | 1.736 | 1.920 | 1.938 |
| bias_replica | 1.706 | 1.920 | 1.845 |
| burst_sequencer | 1.614 | 1.835 | 1.742 |
| level_in | 1.736 | 1.889 | 1.901 |
| level_up | 1.447 | 1.582 | 1.557 |
| pa_core | 1.565 | 1.742 | 1.938 |
| predriver | 1.702 | 1.785 | 1.904 |
| ref_beta | 1.665 | 1.817 | 1.719 |

The worst devices at tt are the CLK receiver's latch pmos (|Vds| 1.736 V at 10 ns), whose drain is kicked below ground through the thick input device's gate-drain capacitance at each CLK edge, and the VB_PRE replica's current source XMP5 (1.706 V at 158.6 ns, 23 ns after burst_en). At ff_hot the output stage itself is the worst (1.938 V), in the settled burst. No attempt to lower a residual above 1.98 V was needed, because none is left at these corners.

The architecture's budget of 1.90 V at tt and the slow corners is met at tt. At the fast corners the budget is the limit itself, and the margin is 42 to 60 mV.
