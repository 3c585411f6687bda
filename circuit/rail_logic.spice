* Logic supply regulator
.subckt rail_logic VDDD VSS VDDL BOOST

* reference, 0.4 VDDD
* The capacitor sets the same ratio as the resistors against their own capacitance to the
* substrate (about 0.22 pF on VREF), so VREF follows a supply ramp at once.
XRDT VDDD VREF VSS sky130_fd_pr__res_high_po W=0.35 L=7397
XRDB VREF VSS VSS sky130_fd_pr__res_high_po W=0.35 L=4931
XCDT VDDD VREF sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3

* feedback, 0.513 VDDL, set above the bare ratio so that ff_hot stays under 1.55 V
XRLT VDDL VFB VSS sky130_fd_pr__res_high_po W=0.35 L=4649
XRLB VFB VSS VSS sky130_fd_pr__res_high_po W=0.35 L=4901
XCLT VDDL VFB sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2   ; flat divider against the resistors' own capacitance

* seed bias
XRB VDDD NB VSS sky130_fd_pr__res_high_po W=0.35 L=10270
XCB VDDD NB sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8   ; charges the resistor's own 0.18 pF during a supply ramp
XMB NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT0 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* error amplifier
XMA PD VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB DB VFB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB DB DB VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB PD DB VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device, twenty times the difference current
* Every pmos on PD has 1 um fingers, because narrower ones would shift the ratio.
XMPD PD PD VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP VDDL PD VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

* adaptive tail, 0.3 of the pass current
* MPS copies 0.15 of the pass current and MT1 doubles it, so the mirror's own side draws half of
* what a one-to-one mirror would in sleep. A tenth, tripled, slowed NS enough to add 1.8 mV of
* droop at ss and -40 C.
XMPS NS PD VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=1 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNS and MT1 are wide to keep them near weak inversion, because TAIL falls to about 45 mV at
* ss and -40 C during a burst and a 2 um device left the tail current in triode there.
XMNS NS NS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   ; half of MT1
XMT1 TAIL NS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* burst boost
* Add about forty times the seed to the tail while en_bias is high, because the clock gate steps
* the load from 2 to 11 uA and the sleep tail alone lets VDDL droop 50 mV before the loop catches it.
XMT2 TB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16.8 L=2 nf=4 ad=2.44 as=2.44 pd=18.16 ps=18.16
XMTS TAIL BOOST TB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* MSC copies the feedback side of the pair at twice its current against half the seed in MSN,
* so SUB stays low and MSW holds the pass gate down until VFB has nearly reached VREF. A
* threshold-based release would let go at VDDL = 0.44 V at ss and -40 C.
XMSC SUB DB VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* Hold SUB low through a supply ramp, because MSC's drain couples it up with VDDD while the seed
* is still too weak to pull it down.
XCS SUB VSS sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2
XMSN SUB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP SU SUB VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN SU SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSW PD SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rail_logic
