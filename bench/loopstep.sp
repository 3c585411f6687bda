Swing loop after a drive step
.include ../circuit/burst_driver.spice

* supplies at the pins
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.1
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 0.1

* static enables
Ven en_src 0 {vddd}
Renb en_src en_bias 1k
Rend en_src en_drv 1k

* 0 dBm, rising by 1 dB at a whole cycle after 150 ns
Vsp src_p step_p sin(0 0.447 1.75g 0 0 0)
Vsp_step step_p 0 sin(0 0.0545 1.75g 149.714n 0 0)
Vsn src_n step_n sin(0 0.447 1.75g 0 0 180)
Vsn_step step_n 0 sin(0 0.0545 1.75g 149.714n 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd 0 rfin_p rfin_n rfout_p rfout_n en_bias en_drv burst_rf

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
