Swing loop after a drive step
.include ../circuit/burst_rf.spice
.include package.sp
.param vddl={0.78*vddd}

* supplies on the board, through the package
Vdda vdda_board 0 {vdd}
Vddd vddd_board 0 {vddd}
Xpackage vdda_board vddd_board vdda vddd vss package
Vddl vddl_src vss {vddl}
Rddl vddl_src vddl 0.1

* bias enables
Venl enl_src vss {vddl}
Vens ens_src vss 0
Venh enh_src vss {vdd}
Renbl enl_src en_bias_l 1k
Renblb ens_src en_bias_lb 1k
Renbh enh_src en_bias_h 1k
Renbhb ens_src en_bias_hb 1k

* Raise the drive enable at 10 ns, as at the start of a burst, so the loop
* comes out of its soft start and is in regulation before the step. From its
* clamp it takes over 400 ns to wind in at ss_hot.
Vdrv_l drv_l_src vss pwl(0 0 10n 0 10.1n {vddl})
Vdrv_lb drv_lb_src vss pwl(0 {vddl} 10n {vddl} 10.1n 0)
Rdrv_l drv_l_src en_drv_l 1k
Rdrv_lb drv_lb_src en_drv_lb 1k

* 0 dBm, rising by 1 dB at a whole cycle after 150 ns
Vsp src_p step_p sin(0 0.447 1.75g 0 0 0)
Vsp_step step_p 0 sin(0 0.0545 1.75g 149.714n 0 0)
Vsn src_n step_n sin(0 0.447 1.75g 0 0 180)
Vsn_step step_n 0 sin(0 0.0545 1.75g 149.714n 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd vddl vss rfin_p rfin_n rfout_p rfout_n en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb burst_rf

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50

.save v(xdut.dp) v(xdut.dn) v(src_p) v(src_n)

.control
set num_threads=1
set filetype=binary
tran 10p 450n 0 10p
write waves.raw
.endc
