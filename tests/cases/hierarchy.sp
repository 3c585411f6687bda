Hierarchy and node names
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
* resistive stand-ins, so the deck needs no PDK
rds d s 100k
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 100k
.ends

* cells written as the standard-cell library writes them
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends

* blocks
.subckt sequencer clk vddd vss q
x_1_ clk vss vss vddd vddd n1 sky130_fd_sc_hd__inv_1
x_2_ n1 vss vss vddd vddd q sky130_fd_sc_hd__buf_1
.ends
.subckt core VSS GP DP VCAS
XM1 MID GP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
XM2 DP VCAS MID VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
RMID MID VSS 50k
.ends
.subckt driver VDDA VDDD VSS CLK GP OUT
XCORE VSS GP DP VDDA core
XSEQ CLK VDDD VSS Q sequencer
RD VDDA DP 1k
RO DP OUT 1
.ends

* drive
vclk clk 0 pulse(0 1.8 1n 0.1n 0.1n 9.5n 19.2n)
vgp gp 0 sin(0.4 0.3 1.75g)

* supplies
vdda vdda 0 1.8
vddd vddd 0 1.8
xdut vdda vddd 0 clk gp out driver

* load
rl out 0 100

.control
set num_threads=1
tran 20p 40n
write waves.raw all
.endc
.end
