* Beta-multiplier current reference
.subckt ref_beta VDDA VSS EN_BIAS_L EN_BIAS_LB EN_BIAS_H EN_BIAS_HB IREF_PRE IREF_BIAS

* local rail
XMhead VA EN_BIAS_HB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMdrain VA EN_BIAS_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties VA in sleep, so no mirror device holds the rail

* pmos mirror
XMp1 pgate pgate VA VA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 ngate pgate VA VA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair and degeneration
XMn1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four times Mn1
XRs degen VSS VSS sky130_fd_pr__res_high_po_0p69 l=22 ; 8 uA a branch at tt

* outputs
XMout1 IREF_PRE pgate VA VA sky130_fd_pr__pfet_01v8 W=11 L=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 19 uA into a diode at tt
XMout2 IREF_BIAS pgate VA VA sky130_fd_pr__pfet_01v8 W=11 L=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 19 uA into a diode at tt

* start-up
XMkick pgate kick VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold, because EN_BIAS_L is only 1.2 V at ss_cold
XMsense kick ngate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice Mn1, outruns the pull-up
XMreset kick EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull kick up to the logic-level enable itself, so no start-up device spans VA.
* The MIM lifts kick with the enable's edge, because at ss_cold the pull-up
* alone takes some 40 ns to bring kick over the threshold of XMkick.
XMpull kick EN_BIAS_LB EN_BIAS_L EN_BIAS_L sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCkick EN_BIAS_L kick sky130_fd_pr__cap_mim_m3_1 W=4 L=4   ; about twice the node's own capacitance

* power-down
XMoffp pgate EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffn ngate EN_BIAS_LB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
Cwire_pgate pgate VSS 5f
Cwire_ngate ngate VSS 5f
Cwire_va VA VSS 5f
Cwire_kick kick VSS 2f
Cwire_degen degen VSS 2f
.ends ref_beta
