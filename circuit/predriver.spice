* Cascoded pre-driver
.subckt predriver VDDA VSS EN_DRV_L INP INN VB_PRE VG_C GP GN

* input termination
XRT INP INN VSS sky130_fd_pr__res_high_po W=10 L=1.77   ; 100 ohm differential

* input coupling and bias
XCIP INP XP sky130_fd_pr__cap_mim_m3_1 W=16 L=16   ; ten times the input gate
XCIN INN XN sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XRBP VB_PRE XP VSS sky130_fd_pr__res_high_po W=0.35 L=4   ; about 2 ns with XCIP, so the pair follows the loop's VB_PRE without a lag of its own
XRBN VB_PRE XN VSS sky130_fd_pr__res_high_po W=0.35 L=4

* input pair
XM1P CP XP FOOT VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48   ; class A, 1.25 times the first width, so the loop still regulates at ss_hot
XM1N CN XN FOOT VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* cascodes
XM2P TP VCG CP VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XM2N TN VCG CN VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* Return the cascode gates to VSS beside the pair, because VDDA bounces on its
* bond wire. No DC flows, so VCG rests at VDDA in every mode.
XRCG VDDA VCG VSS sky130_fd_pr__res_high_po W=0.35 L=10   ; 11 kohm, 40 ns with the MIMs
XCGP VCG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCGN VCG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* footer
XM3 FOOT EN_DRV_L VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=12.325 pd=84.6 ps=89.9   ; twice the first width, because its gate now sits at VDDL

* drain tanks
XLTP VDDP TP ind_q8 l=10.5n   ; resonates the drawn output gates, wiring included, through the coupling capacitors, highest power at ss_hot
XLTN VDDP TN ind_q8 l=10.5n

* Feed the tanks through 10 ohm onto their own MIMs. Tied straight to VDDA,
* they take up the output stage's common-mode current on VDDA, and the chain
* oscillates in common mode near 1.6 GHz at ff_cold under drive.
XRPS VDDA VDDP VSS sky130_fd_pr__res_high_po W=50 L=0.3   ; 10 ohm, about 20 mV drop
XCVA_1 VDDP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 11 pF, corner at 1.45 GHz with the feed
XCVA_2 VDDP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVA_3 VDDP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVA_4 VDDP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVA_5 VDDP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVA_6 VDDP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* output coupling
XCCP_1 TP GP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCP_2 TP GP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCN_1 TN GN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCN_2 TN GN sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* output gate bias
XRGP VG_C GP VSS sky130_fd_pr__res_high_po W=0.35 L=2.8   ; 3 kohm charges the output gates with a 14 ns time constant at wake
XRGN VG_C GN VSS sky130_fd_pr__res_high_po W=0.35 L=2.8

* estimated wire loads
CWTP TP VSS 30f   ; tank nodes run out to the inductors
CWTN TN VSS 30f
CWCP CP VSS 5f
CWCN CN VSS 5f
CWCG VCG VSS 5f
CWPS VDDP VSS 10f
CWXP XP VSS 5f
CWXN XN VSS 5f
CWF FOOT VSS 10f
.ends predriver
