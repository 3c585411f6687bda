RF chain through a wake with 3 dB more drive
.include ../circuit/burst_rf.spice
.include package.sp
.param vddl={0.78*vddd}

* supplies on the board, through the package
Vdda vdda_board 0 {vdd}
Vddd vddd_board 0 {vddd}
Xpackage vdda_board vddd_board vdda vddd vss package
Vddl vddl_src vss {vddl}
Rddl vddl_src vddl 0.1

* bias enables at 20 ns, cleared one 52 MHz cycle after the drive enable
Vbias_l bias_l_src vss pwl(0 0 20n 0 20.1n {vddl} 719.2n {vddl} 719.3n 0)
Vbias_lb bias_lb_src vss pwl(0 {vddl} 20n {vddl} 20.1n 0 719.2n 0 719.3n {vddl})
Vbias_h bias_h_src vss pwl(0 0 20n 0 20.1n {vdd} 719.2n {vdd} 719.3n 0)
Vbias_hb bias_hb_src vss pwl(0 {vdd} 20n {vdd} 20.1n 0 719.2n 0 719.3n {vdd})
Rbias_l bias_l_src en_bias_l 1k
Rbias_lb bias_lb_src en_bias_lb 1k
Rbias_h bias_h_src en_bias_h 1k
Rbias_hb bias_hb_src en_bias_hb 1k

* Hold the drive enable for 560 ns, because at ss_cold the loop winds up from
* its preset for about 300 ns.
Vdrv_l drv_l_src vss pwl(0 0 140n 0 140.1n {vddl} 700n {vddl} 700.1n 0)
Vdrv_lb drv_lb_src vss pwl(0 {vddl} 140n {vddl} 140.1n 0 700n 0 700.1n {vddl})
Rdrv_l drv_l_src en_drv_l 1k
Rdrv_lb drv_lb_src en_drv_lb 1k

* +3 dBm from 20 ns after the drive enable
Vsp src_p 0 dc 0 sin(0 0.632 1.75g 160n 0 0)
Vsn src_n 0 dc 0 sin(0 0.632 1.75g 160n 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd vddl vss rfin_p rfin_n rfout_p rfout_n en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb burst_rf

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50

* node list for the stress measure
.include ../build/save/wake_rf_hi.spice

.control
set num_threads=1
set filetype=binary
tran 10p 770n 0 10p
write waves.raw
.endc
