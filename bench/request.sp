RF chain woken by a burst request with the drive already running
.include ../circuit/burst_rf.spice
.include package.sp
.param vddl={0.78*vddd}

* supplies on the board, through the package
Vdda vdda_board 0 {vdd}
Vddd vddd_board 0 {vddd}
Xpackage vdda_board vddd_board vdda vddd vss package
Vddl vddl_src vss {vddl}
Rddl vddl_src vddl 0.1

* request 1 ns after the CLK edge at 19.231 ns, so the synchroniser takes it one cycle late
* Only the measure reads it. The enables follow at the delays of the burst bench, whose
* sequencer raises en_drv seven clock periods after the edge that the request missed;
* the receiver and the cells add 0.7 to 3.4 ns to en_bias and 1.4 to 9.8 ns to en_drv.
.param bias_delay={vdd < 1.7 ? 3.4n : vdd < 1.9 ? 1.1n : 0.7n}
.param drive_delay={vdd < 1.7 ? 9.8n : vdd < 1.9 ? 2.4n : 1.6n}
.param request=20.231n
.param bias_on={request + bias_delay}
.param drive_on={19.231n + 7*19.231n + drive_delay}
Vreq req_src 0 pwl(0 0 {request - 50p} 0 {request + 50p} {vddd} 535.5n {vddd} 535.6n 0)
Rreq req_src burst_en 50
Creq burst_en 0 5f

* enables
Vbias_l bias_l_src vss pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vddl})
Vbias_lb bias_lb_src vss pwl(0 {vddl} {bias_on} {vddl} {bias_on + 0.1n} 0)
Vbias_h bias_h_src vss pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdd})
Vbias_hb bias_hb_src vss pwl(0 {vdd} {bias_on} {vdd} {bias_on + 0.1n} 0)
Rbias_l bias_l_src en_bias_l 1k
Rbias_lb bias_lb_src en_bias_lb 1k
Rbias_h bias_h_src en_bias_h 1k
Rbias_hb bias_hb_src en_bias_hb 1k
Vdrv_l drv_l_src vss pwl(0 0 {drive_on} 0 {drive_on + 0.1n} {vddl})
Vdrv_lb drv_lb_src vss pwl(0 {vddl} {drive_on} {vddl} {drive_on + 0.1n} 0)
Rdrv_l drv_l_src en_drv_l 1k
Rdrv_lb drv_lb_src en_drv_lb 1k

* 0 dBm available from 100 ohm differential, running through the sleep before the request
Vsp src_p 0 dc 0 sin(0 0.447 1.75g 0 0 0)
Vsn src_n 0 dc 0 sin(0 0.447 1.75g 0 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd vddl vss rfin_p rfin_n rfout_p rfout_n en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb burst_rf

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50

* node list for the stress measure
.include ../build/save/request.spice

.control
set num_threads=1
set filetype=binary
tran 10p 536.5n 0 10p
write waves.raw
.endc
