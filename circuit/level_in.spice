* Input receiver to the logic rail
.subckt level_in VDDD VDDL VSS A Y

* input inverter on VDDD
XMIP AB A VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN AB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupled stage on VDDL
XMN1 P A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 Q AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 P Q VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; long enough to cut the crossover charge
XMP2 Q P VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
XMOP Y P VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON Y P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends level_in
