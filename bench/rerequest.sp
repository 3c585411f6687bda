Bursts requested again soon after the last one ended, drive running throughout
.include ../circuit/burst_driver.spice
.include ../build/burst_sequencer.spice
.include package.sp

* supplies on the board, through the package
Vdda vdda_board 0 {vdd}
Vddd vddd_board 0 {vddd}
Xpackage vdda_board vddd_board vdda vddd vss package

* 52 MHz clock through 50 ohm, rising edges at whole periods of 19.231 ns
Vclk clk_src 0 pulse(0 {vddd} 0 100p 100p 9.515n 19.231n)
Rclk clk_src clk 50

* reset, then five bursts, each request at the 50% point of its edge. Each burst but the last lasts 260 ns.
* The last lasts 515 ns, as the burst bench's, so that it settles at every corner and sets the final power
* of every request. The first wakes from sleep 1 ns after the edge at 38.46 ns, so it falls 11 ns after an
* edge. The sequencer clears en_drv on the third edge after a fall and en_bias on the fourth, so the later
* requests come:
*   A  1 ns after the 2nd edge after the fall (28.46 ns low), before en_drv falls
*   B  1 ns after the 3rd edge (47.69 ns low), just after en_drv falls
*   C  9 ns before the 4th edge (56.92 ns low), while en_bias is still held by the sequencer
*   D  76.92 ns, four clock periods, after a fall 1 ns after an edge, so 1 ns after the 4th edge,
*      as the sequencer releases en_bias
Vrst rst_src 0 pwl(0 0 20n 0 20.1n {vddd})
Rrst rst_src rst_n 50
.param rise0=39.4615n rise_a=327.9231n rise_b=635.6154n rise_c=952.5385n rise_d=1289.4615n
.param high=260n last=515n edge=50p
Ven en_src 0 pwl(0 0
+ {rise0 - edge} 0 {rise0 + edge} {vddd} {rise0 + high - edge} {vddd} {rise0 + high + edge} 0
+ {rise_a - edge} 0 {rise_a + edge} {vddd} {rise_a + high - edge} {vddd} {rise_a + high + edge} 0
+ {rise_b - edge} 0 {rise_b + edge} {vddd} {rise_b + high - edge} {vddd} {rise_b + high + edge} 0
+ {rise_c - edge} 0 {rise_c + edge} {vddd} {rise_c + high - edge} {vddd} {rise_c + high + edge} 0
+ {rise_d - edge} 0 {rise_d + edge} {vddd} {rise_d + last - edge} {vddd} {rise_d + last + edge} 0)
Ren en_src burst_en 50

* 0 dBm available from 100 ohm differential, running from the start to the end, as in a transceiver
* whose drive stays on between slots
Vsp src_p 0 dc 0 sin(0 0.447 1.75g 0 0 0)
Vsn src_n 0 dc 0 sin(0 0.447 1.75g 0 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

Xdut vdda vddd vss rfin_p rfin_n rfout_p rfout_n clk rst_n burst_en ready burst_driver

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50
CLr ready 0 1p

* node list for the stress measure
.include ../build/save/rerequest.spice

* solver, as in the burst bench
.option klu

.control
set num_threads=1
set filetype=binary
* The step limit of 9.9 ps keeps clear of the CLK breakpoints, as in the burst bench.
tran 10p 1806n 0 9.9p

* analysis time and counts against the run-time budget
rusage time tranpoints traniter accept rejected
write waves.raw
.endc
