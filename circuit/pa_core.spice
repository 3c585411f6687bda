* Stacked-cascode output stage
.subckt pa_core VSS GP GN VCAS DP DN

* bottom devices, positive side
XM1P_1 MIDP GP VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8   ; 640 um a side, half the width missed 10 dBm with ideal drive
XM1P_2 MIDP GP VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM1P_3 MIDP GP VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM1P_4 MIDP GP VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8

* bottom devices, negative side
XM1N_1 MIDN GN VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM1N_2 MIDN GN VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM1N_3 MIDN GN VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM1N_4 MIDN GN VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8

* top devices, positive side
XM2P_1 DP GTP MIDP VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8   ; equal to the bottom device so the knee splits evenly
XM2P_2 DP GTP MIDP VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM2P_3 DP GTP MIDP VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM2P_4 DP GTP MIDP VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8

* top devices, negative side
XM2N_1 DN GTN MIDN VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM2N_2 DN GTN MIDN VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM2N_3 DN GTN MIDN VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8
XM2N_4 DN GTN MIDN VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.8

* top-gate feed
XRCP VCAS GTP VSS sky130_fd_pr__res_high_po W=1 L=6   ; 2.3 kohm, far above the return at 1.75 GHz
XRCN VCAS GTN VSS sky130_fd_pr__res_high_po W=1 L=6

* top-gate return
XCCP GTP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16   ; 0.52 pF lets the top gate follow 30% of the drain swing at tt
XCCN GTN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

.ends pa_core
