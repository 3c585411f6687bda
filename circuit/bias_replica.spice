* Replica bias and swing loop
.subckt bias_replica VDDA VSS EN_BIAS_L EN_BIAS_LB EN_BIAS_H EN_BIAS_HB EN_DRV_L EN_DRV_LB IREF_PRE IREF_BIAS DP DN INP INN VB_PRE VG_C VCAS

* local rail
XMhead VA HG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=45.16 ps=60.32 ; 300 uA with little drop at ss_cold
XMdrain VA HG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties VA in sleep, so no mirror device holds the rail

* Open the header about 15 ns after en_bias, once the reference carries
* current, so no branch holds the whole rail while its nodes are still at VSS.
XRHG EN_BIAS_HB HG VSS sky130_fd_pr__res_high_po W=0.35 L=40
XCHG HG VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* bias current inputs
XMN0 IREF_BIAS IREF_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 IREF_PRE IREF_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS0 IREF_BIAS EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1 IREF_PRE EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror heads
XMN1 PB IREF_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 PB PB VA VA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 PB EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN5 PP IREF_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 PP PP VA VA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 PP EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Slow the replica gate, so its fall at the reference start cannot kick
* VB_PRE below ground while nothing holds it.
XRPP PP PPS VSS sky130_fd_pr__res_high_po W=0.35 L=20

* pre-driver bias replica
XMP5 VB_PRE PPS VA VA sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32   ; 200 uA, full drive at ss_hot into the drawn gates with their resistance
XMN6 VB_PRE VB_PRE FR VSS sky130_fd_pr__nfet_01v8 W=2.56 L=0.15 ad=0.74 as=0.74 pd=5.7 ps=5.7   ; one twelfth of an input device, so 1.8 mA a side at most
XMN7 FR EN_BIAS_L VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98   ; footer scaled to the replica current
XMS4 VB_PRE EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMST VB_PRE INT STS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; the loop takes current from the replica to lower the drive

* Degenerate the steal device. The fast corners need the most steal current,
* so without it their loop gain is many times that of ss_hot.
XRST STS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=2   ; about 2 kohm, ff_cold rings no more than with the old integrator

* cascode gate
* Pull VCAS down from VDDA with a device whose gate sits at 0.38 VDDA. The
* pull grows with supply and temperature, which keeps the top device's |Vds|
* equal to the bottom device's |Vgd|, and it vanishes at ss_cold.
XRV3 VDDA VCAS VSS sky130_fd_pr__res_high_po W=1.05 L=12   ; about 3.5 kohm, low enough that the stage's start kicks VCAS little
XMN8 VCAS VH SRC VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRDG SRC VHS VSS sky130_fd_pr__res_high_po W=1.05 L=1
XRV1 VDDA VH VSS sky130_fd_pr__res_high_po W=0.35 L=112
XRV2 VH VHS VSS sky130_fd_pr__res_high_po W=0.35 L=68   ; VH at 0.38 VDDA, below the threshold at ss_cold
XMS5 VHS EN_BIAS_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the divider floats at VDDA in sleep, so its switch is thick
XMS6 VCAS EN_BIAS_H VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCV VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45   ; 4 pF holds VCAS while the top gates charge in the first cycles

* loop references
XRL1 VDDA VREF VSS sky130_fd_pr__res_high_po W=1 L=129.4
XRL2 VREF VBD VSS sky130_fd_pr__res_high_po W=1 L=35.0   ; wide and long, because its mismatch sets the target directly
XRL3 VBD VLS VSS sky130_fd_pr__res_high_po W=1 L=135.4
XMS7 VLS EN_BIAS_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the divider floats at VDDA in sleep, so its switch is thick

* drain dividers
XC1P DP SDP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2P SDP VSS sky130_fd_pr__cap_mim_m3_1 W=8.9 L=8.9   ; with the sense line and the detector gates sets the divider to one fifth
XRSP VBD SDP VSS sky130_fd_pr__res_high_po W=0.35 L=50
XC1N DN SDN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2N SDN VSS sky130_fd_pr__cap_mim_m3_1 W=8.9 L=8.9
XRSN VBD SDN VSS sky130_fd_pr__res_high_po W=0.35 L=50

* peak detector and its replica
* Draw XMDP, XMDN and XMDR as one common-centroid group, and XMN2 with XMN3.
XMDP VDDA SDP HOLD VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; 1.3 mV of offset sigma, times five at the drain
XMDN VDDA SDN HOLD VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMDR VDDA VREF REFH VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN2 HOLD IREF_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 REFH IREF_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=4 ad=0.928 as=0.928 pd=6.98 ps=6.98   ; 1.6 times the detector's current puts the target below the knee at ss_hot
XMN3S REFH VH SRC3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; a twelfth of XMN8, lowers the target where VCAS limits the swing
XRDG3 SRC3 VHS VSS sky130_fd_pr__res_high_po W=0.35 L=4
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCR REFH VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* Short the detector to its reference until en_drv, so the integrator holds
* its preset while the dividers still settle from VDDA.
XMSH HOLD EN_DRV_LB REFH VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Keep the short after en_drv until the release, so the amplifier does not pull
* the integrator off its preset while the drive is still held low.
XMSH2 HOLD NREL REFH VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull both nodes down through the wake, because the local rail's rise couples
* into the large error-amplifier gates and no follower can pull them back.
XMWH HOLD EN_DRV_LB WK VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMWR REFH EN_DRV_LB WK VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMWE WK EN_BIAS_L VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier
* Draw XMA with XMB and XMNA with XMNB common-centroid.
XMP2 TAIL PB VA VA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 10 uA, which limits how far INT runs past its target after a release from no drive
XMA NA HOLD TAIL VA sky130_fd_pr__pfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMB INT REFH TAIL VA sky130_fd_pr__pfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMNA NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; low transconductance, so its offset counts little against the pair
XMNB INT NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRZ INT INTZ VSS sky130_fd_pr__res_high_po W=0.35 L=30   ; 30 kohm keeps the zero of the first integrator
XCI INTZ VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14   ; 0.4 pF, three times the first speed, which ss_hot needs
XCIP INT VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8   ; takes the charge that the pair's gates couple in as the wake pulls them down
XMS8 INT EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrator floor
XMF1 VF2 VF2 VF1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF2 VF1 VF1 VFB VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF3 VF2 PB VA VA sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; about 1 uA
XMF4 VAF VF2 INT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; holds INT near the steal threshold, so the loop never winds up
XMS10 VF2 EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Feed the floor follower through an RC, because VA rises in a few ns while INT
* still sits at VSS. VAF empties with VA in sleep.
XRAF VA VAF VSS sky130_fd_pr__res_high_po W=0.35 L=20   ; about 20 kohm
XCAF VAF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20   ; 0.8 pF, 16 ns

* floor return
XRSF VFB VFS VSS sky130_fd_pr__res_high_po W=0.35 L=40
XMSR VFS EN_BIAS_L VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; no floor current in sleep

* soft-start preset
* Hold the integrator at VP until the drains or the input swing, so every burst
* starts below its target. VP lies a low-threshold pmos drop under VA. It rises
* with temperature, as the integrator's operating point with 3 dB more drive does,
* and stays near the level at which the drive at the fast cold corner vanishes.
XMVP VP VP VA VA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; VP about 1.28 V at ff_cold, a window of some 30 mV there
XRVP VP VSS VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRVQ VA VP VSS sky130_fd_pr__res_high_po W=0.35 L=140   ; takes over where the pmos drop is large, which lifts VP at ss_cold toward its settled integrator
XMPS INT REL VP VA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; brings INT to VP within the wake at ss_cold; REL at VDDL opens it, which lies above VP at every corner

* differential swing detector
* Each device sees one drain's gate tap against the other drain's source tap,
* so common-mode ringing of the tanks at the footer's closing cancels.
* Its source taps return through XMSET with the input pair's (below).
XCGP1 DP GTP sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCGP2 GTP VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCGN1 DN GTN sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCGN2 GTN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCTP1 DP STP sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTP2 STP VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XCTN1 DN STN sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTN2 STN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XRGTP VGB GTP VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRGTN VGB GTN VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRSTP STP SRET VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRSTN STN SRET VSS sky130_fd_pr__res_high_po W=0.35 L=10
XMRB VGB PB VA VA sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; about 1 uA
XMDB VGB VGB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; weak inversion, so the tap swing rectifies sharply
XMD1 X GTP STN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 X GTN STP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS12 VGB EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input swing detector
* Release on the drive at the input as well as on the drain swing, because a
* mismatch sample whose preset leaves no drive gives the drains nothing to show. Each device sees
* one input's gate tap against the other input's source tap, like the drain pair.
* The pair idles on its own bias a quarter of the drain pair's current density, so
* with 0 dBm at the input it sinks at least five times what XRUP sources, and with no
* drive under a tenth of it.
* The source taps of both pairs return to VSS through XMSET only while en_drv is high.
* With en_drv low the taps float up until the pairs are cut off, so neither the drive
* running between bursts nor the pairs' idle current draws on X, whose precharge comes
* from EN_BIAS_L.
XMRI VGI PB VA VA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; about 0.5 uA
XMDI VGI VGI VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMS13 VGI EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCIG1 INP GIP sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCIS1 INN SIN sky130_fd_pr__cap_mim_m3_1 W=8 L=8   ; four times the gate tap's area, so the source tap follows its input across XRSIN
XCIG2 INN GIN sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCIS2 INP SIP sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XRGIP VGI GIP VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRGIN VGI GIN VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRSIP SIP SRET VSS sky130_fd_pr__res_high_po W=0.35 L=3   ; low, so the rectified current barely lifts the source tap
XRSIN SIN SRET VSS sky130_fd_pr__res_high_po W=0.35 L=3
XMSET SRET EN_DRV_L VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so the return lifts the taps about 3 mV on average in a burst
XMI1 X GIP SIN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 19 to 35 uA rectified with 0 dBm, 0.1 to 0.2 uA without
XMI2 X GIN SIP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release latch
* The latch runs from EN_DRV_L, so it holds no node at VDDA and is cleared
* whenever en_drv is low. X is precharged in the wake, so the latch
* cannot set while EN_DRV_L rises.
XRUP EN_DRV_L X VSS sky130_fd_pr__res_high_po W=0.35 L=250   ; trips at about twice the detectors' idle current, which the drain pair at ff_hot approaches without RF
XMXP EN_BIAS_L EN_DRV_LB X VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; fed from EN_BIAS_L, so in sleep it holds X at VSS and no current flows into the low EN_DRV_L; long, so charging X draws a few uA at most from the enable
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3   ; integrates the detector over several cycles
XMIP REL X EN_DRV_L EN_DRV_L sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN REL X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLX X REL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRR REL EN_DRV_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCREL REL VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6   ; XMPS opens over about 15 ns, so the loop leaves its preset gently
XMIP2 NREL REL EN_DRV_L EN_DRV_L sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN2 NREL REL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* class C gate bias
XMP1 VIN PB VA VA sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 40 uA
XMFR VIN VIN VR VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMRP VR VR VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; output unit replica at 5 uA/um, its drain near the bottom device's mean drain voltage
XMS11 VIN EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Lower the follower's gate by a drop that grows with the supply. At 5 uA/um
* the replica's gate-source voltage has the temperature slope that class C
* needs, but lies about 0.3 V above it, and the fast corners need the most.
XRX VA VX VSS sky130_fd_pr__res_high_po W=0.35 L=130
XMNX VX VX VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNS VS VX VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSH VIN VS VSS sky130_fd_pr__res_high_po W=0.35 L=31   ; 0.27 V at tt, more at the fast corners
XCS VS VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* gate bias follower
XMFO VA VS VG_C VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; matched to XMFR, charges the output gates with over 100 uA
XMNF VG_C IREF_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 40 uA
XCF VG_C VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMS9 VG_C EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
CWSP SDP VSS 15f   ; sense lines run from the drains
CWSN SDN VSS 15f
CWH HOLD VSS 3f
CWR REFH VSS 3f
CWI INT VSS 3f
CWV VIN VSS 3f
CWS VS VSS 3f
CWX VX VSS 3f
CWPB PB VSS 5f
CWPP PP VSS 5f
CWA VA VSS 10f
CWX2 X VSS 3f
CWRL REL VSS 3f
CWVP VP VSS 3f
CWNR NREL VSS 3f
CWGI GIP VSS 2f
CWGJ GIN VSS 2f
CWVI VGI VSS 3f
CWSR SRET VSS 2f
.ends bias_replica
