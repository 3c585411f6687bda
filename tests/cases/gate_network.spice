* gate network case
.subckt pair VSS G D
X0 D G.t0 mid VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 mid G.t1 D VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 mid B.t0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 mid B.t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 B.t2 VSS sky130_fd_pr__cap_mim_m3_1 l=16 w=16
R0 G G.n0 2
R1 G.n0 G.n1 4
R2 G.n0 G.n2 4
R3 G.t0 G.n1 800
R4 G.t1 G.n2 800
R5 G.t1 G.n3 800
R6 G.n3 G.n2 3
R7 B.t2 B.n0 1
R8 B.t0 B.n0 800
R9 B.t1 B.n0 800
.ends pair
