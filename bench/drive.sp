RF chain under drive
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

* 0 dBm available from 100 ohm differential
Vsp src_p 0 dc 0 sin(0 0.447 1.75g 0 0 0)
Vsn src_n 0 dc 0 sin(0 0.447 1.75g 0 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd 0 rfin_p rfin_n rfout_p rfout_n en_bias en_drv burst_rf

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
