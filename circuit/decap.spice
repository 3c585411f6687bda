* Supply decoupling
.subckt decap VDDA VDDD VDDL VSS

* analog supply, each capacitor behind its own damping resistor
XRA1 VDDA DA1 VSS sky130_fd_pr__res_high_po W=20 L=0.5   ; about 30 ohm, so eight in parallel damp 15 pF
XCA1 DA1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA2 VDDA DA2 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCA2 DA2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA3 VDDA DA3 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCA3 DA3 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA4 VDDA DA4 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCA4 DA4 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA5 VDDA DA5 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCA5 DA5 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA6 VDDA DA6 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCA6 DA6 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA7 VDDA DA7 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCA7 DA7 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA8 VDDA DA8 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCA8 DA8 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* VDDD supply
XRD1 VDDD DD1 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCD1 DD1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD2 VDDD DD2 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCD2 DD2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD3 VDDD DD3 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCD3 DD3 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD4 VDDD DD4 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCD4 DD4 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* VDDL rail, 16 pF that carries the clock edges and sets the regulator's dominant pole
XRL1 VDDL DL1 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCL1 DL1 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XRL2 VDDL DL2 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCL2 DL2 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XRL3 VDDL DL3 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCL3 DL3 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XRL4 VDDL DL4 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCL4 DL4 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XRL5 VDDL DL5 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCL5 DL5 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XRL6 VDDL DL6 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCL6 DL6 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XRL7 VDDL DL7 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCL7 DL7 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XRL8 VDDL DL8 VSS sky130_fd_pr__res_high_po W=20 L=0.5
XCL8 DL8 VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
.ends decap
