* finger merge case
.subckt pair VSS G D
X0 D G mid VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 mid G D VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1.55 ps=10.62 w=5 l=0.15
X2 D G mid VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 mid G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=1.2 w=2.5 l=0.15
X4 mid G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.3 as=0.4 ps=1.4 w=2.5 l=0.15
X5 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 mid G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.1 ps=1.1 w=2.5 l=0.3
X7 D G mid VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X8 mid VSS sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 D mid 1.4856e-13
X9 mid G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.3 ps=1.3 w=2.5 l=0.15
.ends pair
