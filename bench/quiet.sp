RF chain with a quiet source
.include ../circuit/burst_rf.spice
.include package.sp
.param vddl={0.78*vddd}

* supplies on the board, through the package
Vdda vdda_board 0 {vdd}
Vddd vddd_board 0 {vddd}
Xpackage vdda_board vddd_board vdda vddd vss package
Vddl vddl_src vss {vddl}
Rddl vddl_src vddl 0.1

* wake, then drive enable
Vbias_l bias_l_src vss pwl(0 0 5n 0 5.1n {vddl})
Vbias_lb bias_lb_src vss pwl(0 {vddl} 5n {vddl} 5.1n 0)
Vbias_h bias_h_src vss pwl(0 0 5n 0 5.1n {vdd})
Vbias_hb bias_hb_src vss pwl(0 {vdd} 5n {vdd} 5.1n 0)
Vdrv_l drv_l_src vss pwl(0 0 140n 0 140.1n {vddl})
Vdrv_lb drv_lb_src vss pwl(0 {vddl} 140n {vddl} 140.1n 0)
Rbias_l bias_l_src en_bias_l 1k
Rbias_lb bias_lb_src en_bias_lb 1k
Rbias_h bias_h_src en_bias_h 1k
Rbias_hb bias_hb_src en_bias_hb 1k
Rdrv_l drv_l_src en_drv_l 1k
Rdrv_lb drv_lb_src en_drv_lb 1k

* quiet source, kicked once with unequal pulses
Vsp src_p 0 pwl(0 0 160n 0 160.1n 0.05 160.3n 0.05 160.4n 0)
Vsn src_n 0 pwl(0 0 160n 0 160.1n -0.02 160.3n -0.02 160.4n 0)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd vddl vss rfin_p rfin_n rfout_p rfout_n en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb burst_rf

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50

.save v(rfout_p) v(rfout_n) v(en_drv_l) v(xdut.xbias.rel)

.control
set num_threads=1
set filetype=binary
tran 10p 300n 0 10p
write waves.raw
.endc
