* Level shifter from the logic rail
.subckt level_up VDDL VDDH VSS A Y YB

* input complement on VDDL
XMIP AB A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupled stage on VDDH
XMN1 P A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 4.8 times the pmos, as 1.28 V against 1.98 V at ss needs 2.5
XMN2 Q AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 P Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 Q P VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sleep state while VDDL is low
* The gate sits on VDDL, so the device conducts only while VDDL is more than a threshold
* below VDDH and the inputs cannot be trusted. It holds P at VDDH, which is Y low.
XMF P VDDL VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
XMYP Y P VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYN Y P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP YB Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN YB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp hold
* Hold Y near ground through a supply ramp, because XMYP's drain couples it up with VDDH
* before MF has lifted P (READY reached 0.21 V at ss and -40 C with a light load).
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2
.ends level_up
