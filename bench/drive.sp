RF chain under drive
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
* comes out of its soft start. From its clamp the first cycles at ff_cold
* are no burst's, and ss_hot takes over 400 ns to wind in.
Vdrv_l drv_l_src vss pwl(0 0 10n 0 10.1n {vddl})
Vdrv_lb drv_lb_src vss pwl(0 {vddl} 10n {vddl} 10.1n 0)
Rdrv_l drv_l_src en_drv_l 1k
Rdrv_lb drv_lb_src en_drv_lb 1k

* 0 dBm available from 100 ohm differential
Vsp src_p 0 dc 0 sin(0 0.447 1.75g 0 0 0)
Vsn src_n 0 dc 0 sin(0 0.447 1.75g 0 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd vddl vss rfin_p rfin_n rfout_p rfout_n en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb burst_rf

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50

* node list for the stress measure
.include ../build/save/drive.spice

.control
set num_threads=1
set filetype=binary
tran 5p 350n 0 5p
write waves.raw

* output DC into loads returned to ground
meas tran outdc_p avg v(rfout_p) from=250n to=350n
meas tran outdc_n avg v(rfout_n) from=250n to=350n
let rfout_dc_v = max(abs(outdc_p), abs(outdc_n))
print rfout_dc_v
.endc
