* wiring extraction case, each resistor named by its layer
.subckt core VSS GP GN DP
XP1 mid GP.t0 VSS.t0 VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
XP2 VSS.t1 GP.t1 mid VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
XN1 midn GN VSS.t2 VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
XT1 DP.t0 GTP.t0 mid VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
XC GTP.t1 VSS.t8 sky130_fd_pr__cap_mim_m3_1 l=16 w=16
XD VSS.t3 VSS.t4 VSS.t5 VSS.t6 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
R_metal1_0 GP GP.n0 2
R_licon_1 GP.n0 GP.n1 4
R_licon_2 GP.n0 GP.n2 4
R_poly_3 GP.t0 GP.n1 800
R_poly_4 GP.t0 GP.n2 800
R_poly_5 GP.t1 GP.n1 800
R_poly_6 GP.t1 GP.n2 800
R_metal2_7 GTP.t1 GTP.n0 1
R_poly_8 GTP.t0 GTP.n0 800
R_poly_9 GTP.t0 GTP.n1 800
R_metal3_10 GTP.n1 GTP.n0 3
R_metal4_11 VSS VSS.n0 1
R_metal3_12 VSS.n0 VSS.n1 2
R_metal2_13 VSS.n0 VSS.n2 3
R_ndiff_14 VSS.t0 VSS.n1 5
R_ndiff_15 VSS.t1 VSS.n1 5
R_ndiff_16 VSS.t2 VSS.n2 5
R_metal5_17 DP DP.n0 0.5
R_via4_18 DP.n0 DP.n1 0.2
R_ndc_19 DP.t0 DP.n1 10
.ends core
