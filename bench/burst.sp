Whole burst from sleep
.include ../circuit/burst_driver.spice
.include ../build/burst_sequencer.spice
.include package.sp

* supplies on the board, through the package
Vdda vdda_board 0 {vdd}
Vddd vddd_board 0 {vddd}
Xpackage vdda_board vddd_board vdda vddd vss package

* 52 MHz clock through 50 ohm
Vclk clk_src 0 pulse(0 {vddd} 0 100p 100p 9.515n 19.231n)
Rclk clk_src clk 50

* reset, then a burst requested just after the clock edge at 38.46 ns
Vrst rst_src 0 pwl(0 0 20n 0 20.1n {vddd})
Rrst rst_src rst_n 50
Ven en_src 0 pwl(0 0 38.945n 0 39.045n {vddd} 554.2296n {vddd} 554.3296n 0)
Ren en_src burst_en 50

* 0 dBm available from 100 ohm differential, at 153 degrees on the request edge
Vsp drive_p 0 dc 0 sin(0 0.447 1.75g 416.42857142857p 0 0)
Vsn drive_n 0 dc 0 sin(0 0.447 1.75g 416.42857142857p 0 180)
Rsp src_p rfin_p 50
Rsn src_n rfin_n 50

* drive stopped 100 ns after the request falls, once the chain sleeps
* The transceiver ends its drive with the slot. A carrier of opposite phase, started 1146 whole
* cycles after the first, cancels it, so the sleep that follows needs about two Newton
* iterations a timepoint instead of three.
Vsp_stop src_p drive_p sin(0 0.447 1.75g 654.70214285714n 0 180)
Vsn_stop src_n drive_n sin(0 0.447 1.75g 654.70214285714n 0 0)

Xdut vdda vddd vss rfin_p rfin_n rfout_p rfout_n clk rst_n burst_en ready burst_driver

* load
Rlp rfout_p 0 50
Rln rfout_n 0 50
CLr ready 0 5f

* node list for the stress measure
.include ../build/save/burst.spice

* solver
* ngspice 45 factors with Sparse 1.3 unless told otherwise. KLU gives the same figures to every
* printed digit at about a sixth less CPU.
.option klu

.control
set num_threads=1
set filetype=binary
* Limit the step to 9.9 ps. With 10 ps the summed time lands a few ulps short of the CLK fall
* breakpoint at 48.077 ns, and ngspice aborts on the remaining 1e-23 s step.
* The sleep current is read from the last four clock cycles, 484 to 561 ns after the request falls.
tran 10p 1115.3846n 0 9.9p

* analysis time and counts against the run-time budget
rusage time tranpoints traniter accept rejected
write waves.raw
.endc
