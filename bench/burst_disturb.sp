Burst with a request dip and a reset mid-burst
.include ../circuit/burst_driver.spice
.include ../build/burst_sequencer.spice

* supplies at the pins
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.1
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 0.1

* 52 MHz clock through 50 ohm
Vclk clk_src 0 pulse(0 {vddd} 0 100p 100p 9.515n 19.231n)
Rclk clk_src clk 50

* reset, a burst, a reset pulse mid-burst
Vrst rst_src 0 pwl(0 0 20n 0 20.1n {vddd} 760n {vddd} 760.1n 0 780n 0 780.1n {vddd})
Rrst rst_src rst_n 50
* burst_en dips low for two clock cycles at 400 ns
Ven en_src 0 pwl(0 0 135.1n 0 135.2n {vddd} 400n {vddd} 400.1n 0 438.5n 0 438.6n {vddd} 1150n {vddd} 1150.1n 0)
Ren en_src burst_en 50

* 0 dBm available from 100 ohm differential
Vsp src_p 0 dc 0 sin(0 0.447 1.75g 0 0 0)
Vsn src_n 0 dc 0 sin(0 0.447 1.75g 0 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd 0 rfin_p rfin_n rfout_p rfout_n clk rst_n burst_en ready burst_driver

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50
CLr ready 0 5f

* node list for the stress measure
.include ../build/save/burst_disturb.spice

* solver
.option klu

.control
set num_threads=1
set filetype=binary
* Limit the step to 9.9 ps. With 10 ps the summed time lands a few ulps short of the CLK fall
* breakpoint at 48.077 ns, and ngspice aborts on the remaining 1e-23 s step.
tran 10p 1320n 0 9.9p
write waves.raw
.endc
