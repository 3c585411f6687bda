RF chain with a quiet source
.include ../circuit/burst_driver.spice

* supplies at the pins
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.1
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 0.1

* wake, then drive enable
Venb enb_src 0 pwl(0 0 5n 0 5.1n {vddd})
Renb enb_src en_bias 1k
Vend end_src 0 pwl(0 0 140n 0 140.1n {vddd})
Rend end_src en_drv 1k

* quiet source, kicked once with unequal pulses
Vsp src_p 0 pwl(0 0 160n 0 160.1n 0.05 160.3n 0.05 160.4n 0)
Vsn src_n 0 pwl(0 0 160n 0 160.1n -0.02 160.3n -0.02 160.4n 0)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd 0 rfin_p rfin_n rfout_p rfout_n en_bias en_drv burst_rf

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50

.save v(rfout_p) v(rfout_n)

.control
set num_threads=1
set filetype=binary
tran 10p 300n 0 10p
write waves.raw
.endc
