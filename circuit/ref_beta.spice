* Beta-multiplier current reference
.subckt ref_beta VDDA VSS EN IREF_PRE IREF_BIAS

* enable inverse
XMinvp en_n EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinvn en_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos mirror
XMp1 pgate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 ngate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair and degeneration
XMn1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four times Mn1
XRs degen VSS VSS sky130_fd_pr__res_high_po_0p69 l=22 ; 8 uA a branch at tt

* outputs
XMout1 IREF_PRE pgate VDDA VDDA sky130_fd_pr__pfet_01v8 W=11 L=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 19 uA into a diode at tt
XMout2 IREF_BIAS pgate VDDA VDDA sky130_fd_pr__pfet_01v8 W=11 L=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 19 uA into a diode at tt

* start-up
XMkick pgate kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense kick ngate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice Mn1, outruns the pull-up
XMreset kick en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the pull-up's gate at VSS and switch it with Marm. The precharged feed
* node then lifts kick at the enable edge, where a gated pull-up would couple it below VSS.
XMpull feed VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 3 uA at tt
XMarm kick en_n feed VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down
XMoffp pgate EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMoffn ngate en_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
Cwire_pgate pgate VSS 5f
Cwire_ngate ngate VSS 5f
Cwire_en_n en_n VSS 3f
Cwire_kick kick VSS 2f
Cwire_feed feed VSS 2f
Cwire_degen degen VSS 2f
.ends ref_beta
