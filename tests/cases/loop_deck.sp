Swing loop test deck
.subckt loopcell VA VSS HOLD REFH
XMA NA HOLD TAIL VA sky130_fd_pr__pfet_01v8 W=24 L=2 ad=1 as=1 pd=4 ps=4
XMB INT REFH TAIL VA sky130_fd_pr__pfet_01v8 W=24 L=2 ad=1 as=1 pd=4 ps=4
XMNB INT NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=1 as=1 pd=4 ps=4
XMF4 VA VF2 INT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1 as=1 pd=4 ps=4
.ends loopcell
.subckt chain VA VSS HOLD REFH
Xbias VA VSS HOLD REFH loopcell
.ends chain
Xdut va 0 hold refh chain
.end
