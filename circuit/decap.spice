* Supply decoupling
.subckt decap VDDA VDDD VDDL VSS

* Damp the analog supply's bond-wire resonance. The undamped MIMs sit at the
* chokes, and this bank, nearly four times their size and behind 7 ohm in
* all, holds the peak below a Q of 2 from 0.5 to 2 nH.
XRA1 VDDA DA1 VSS sky130_fd_pr__res_high_po W=3 L=0.68   ; 210 ohm a unit, 7 ohm for the bank
XCA1 DA1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA2 VDDA DA2 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA2 DA2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA3 VDDA DA3 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA3 DA3 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA4 VDDA DA4 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA4 DA4 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA5 VDDA DA5 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA5 DA5 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA6 VDDA DA6 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA6 DA6 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA7 VDDA DA7 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA7 DA7 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA8 VDDA DA8 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA8 DA8 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA9 VDDA DA9 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA9 DA9 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA10 VDDA DA10 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA10 DA10 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA11 VDDA DA11 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA11 DA11 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA12 VDDA DA12 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA12 DA12 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA13 VDDA DA13 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA13 DA13 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA14 VDDA DA14 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA14 DA14 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA15 VDDA DA15 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA15 DA15 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA16 VDDA DA16 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA16 DA16 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA17 VDDA DA17 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA17 DA17 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA18 VDDA DA18 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA18 DA18 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA19 VDDA DA19 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA19 DA19 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA20 VDDA DA20 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA20 DA20 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA21 VDDA DA21 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA21 DA21 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA22 VDDA DA22 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA22 DA22 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA23 VDDA DA23 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA23 DA23 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA24 VDDA DA24 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA24 DA24 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA25 VDDA DA25 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA25 DA25 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA26 VDDA DA26 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA26 DA26 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA27 VDDA DA27 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA27 DA27 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA28 VDDA DA28 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA28 DA28 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA29 VDDA DA29 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA29 DA29 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRA30 VDDA DA30 VSS sky130_fd_pr__res_high_po W=3 L=0.68
XCA30 DA30 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* VDDD supply
XRD1 VDDD DD1 VSS sky130_fd_pr__res_high_po W=6 L=0.35   ; 88 ohm a unit, 8 ohm for the bank, about half the wire's impedance at resonance
XCD1 DD1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD2 VDDD DD2 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD2 DD2 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD3 VDDD DD3 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD3 DD3 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD4 VDDD DD4 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD4 DD4 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD5 VDDD DD5 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD5 DD5 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD6 VDDD DD6 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD6 DD6 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD7 VDDD DD7 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD7 DD7 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD8 VDDD DD8 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD8 DD8 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD9 VDDD DD9 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD9 DD9 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD10 VDDD DD10 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD10 DD10 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRD11 VDDD DD11 VSS sky130_fd_pr__res_high_po W=6 L=0.35
XCD11 DD11 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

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
