Sine drive into the output load
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
* resistive stand-in, so the deck needs no PDK
rds d s 10k
.ends
.subckt stage VDDA VSS INP INN
XM1 DP INP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
XM2 DN INN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
RDP VDDA DP 1k
RDN VDDA DN 1k
.ends

* drive
vsp sp 0 sin(0.9 1.0 1.75g)
vsn sn 0 sin(0.9 1.0 1.75g 0 0 180)
rsp sp rfout_p 50
rsn sn rfout_n 50

* load
rlp rfout_p 0 50
rln rfout_n 0 50
clp rfout_p 0 0.1p
cln rfout_n 0 0.1p

* supplies
vdda vdda 0 1.8
vddd vddd 0 1.8
rdda vdda 0 90
rddd vddd 0 1.8k
xdut vdda 0 rfout_p rfout_n stage

.control
set num_threads=1
tran 20p 40n
set filetype=binary
write waves.raw v(rfout_p) v(rfout_n) i(vdda) i(vddd) v(vdda) v(xdut.dp) v(xdut.dn)
set filetype=ascii
write waves_ascii.raw v(rfout_p) v(rfout_n) i(vdda) i(vddd) v(vdda) v(xdut.dp) v(xdut.dn)
.endc
.end
