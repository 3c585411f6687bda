* Drain chokes and output L-sections
.subckt match_net VDDA VSS DP DN OUTP OUTN

* drain chokes
XLCP VDDA DP ind_q8 l=10n   ; 14 ohm series loss drops under 0.15 V
XLCN VDDA DN ind_q8 l=10n

* choke supply return
XCVC_1 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; 15 pF, carries the drains' even harmonics
XCVC_2 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVC_3 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVC_4 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVC_5 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVC_6 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVC_7 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCVC_8 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* shunt capacitors
XCHP DP VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25   ; 1.3 pF with 0.35 pF of drain and the choke gives 75 ohm
XCHN DN VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* series inductors
XLSP DP SP ind_q8 l=4.2n   ; 50 ohm up to 75 ohm together with the blocking capacitor
XLSN DN SN ind_q8 l=4.2n

* blocking capacitors
XCBP_1 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   ; six in parallel, 11 pF, keep VDDA off the load
XCBP_2 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBP_3 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBP_4 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBP_5 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBP_6 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBN_1 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBN_2 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBN_3 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBN_4 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBN_5 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCBN_6 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends match_net
