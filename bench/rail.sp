Logic rail and boundary from a supply ramp
.include ../circuit/rail_logic.spice
.include ../circuit/level_in.spice
.include ../circuit/level_up.spice
.include ../circuit/decap.spice
.include ../build/burst_sequencer.spice

* supplies at the pins, ramped over 1 us
Vddd vddd_src 0 pwl(0 0 1u {vddd})
Rddd vddd_src vddd 0.1
Vdda vdda_src 0 pwl(0 0 1u {vdd})
Rdda vdda_src vdda 0.1

* 52 MHz clock through 50 ohm
Vclk clk_src 0 pulse(0 {vddd} 0 100p 100p 9.515n 19.231n)
Rclk clk_src clk 50

* reset through the ramp, then a burst requested just after a clock edge
Vrst rst_src 0 pwl(0 0 1150n 0 1150.1n {vddd})
Rrst rst_src rst_n 50
Ven en_src 0 pwl(0 0 1404n 0 1404.1n {vddd} 1704n {vddd} 1704.1n 0)
Ren en_src burst_en 50

* logic domain as in burst_driver, settle count of four
Xrail vddd 0 vddl en_bias_l rail_logic
Xin_clk vddd vddl 0 clk clk_l level_in
Xin_rst vddd vddl 0 rst_n rst_l level_in
Xin_en vddd vddl 0 burst_en burst_en_l level_in
Xseq vddl 0 clk_l rst_l burst_en_l 0 0 vddl en_bias_l en_bias_lb en_drv_l en_drv_lb ready_l burst_sequencer
Xup_bias vddl vdda 0 en_bias_l en_bias_h en_bias_hb level_up
Xup_ready vddl vddd 0 ready_l ready ready_b level_up
Xdecap vdda vddd vddl 0 decap

* enable loads, estimated from the switch gates and lines of burst_rf
* EN_DRV_L carries the pre-driver footer (40 um of thin gate), EN_BIAS_H and EN_BIAS_HB
* the thick headers.
Cbias_l en_bias_l 0 50f
Cbias_lb en_bias_lb 0 40f
Cdrv_l en_drv_l 0 100f
Cdrv_lb en_drv_lb 0 30f
Cbias_h en_bias_h 0 40f
Cbias_hb en_bias_hb 0 40f
Cready ready 0 5f

* cycle mean of VDDL, two poles at 10 ns
Evddl vddl_copy 0 vddl 0 1
Rmean1 vddl_copy mean1 10k
Cmean1 mean1 0 1p
Rmean2 mean1 vddl_mean 10k
Cmean2 vddl_mean 0 1p

* CLK receiver output against half of VDDL
Bclk clk_mid 0 v=v(clk_l)-0.5*v(vddl)

* node list for the stress measure
.include ../build/save/rail.spice
.save v(vddl) v(vddl_mean) v(clk) v(clk_mid) v(en_bias_l) v(en_drv_l) v(en_bias_h) v(ready) v(burst_en)
.save v(en_bias_lb) v(en_drv_lb) v(en_bias_hb) v(vddd) i(vddd) i(vdda)

.control
set num_threads=1
set filetype=binary
tran 0.1n 2200n
write waves.raw

* ramp time, first entry into the VDDL window
let inside = (v(vddl) ge 1.24) * (v(vddl) le 1.55)
let ramp_us = 1e6 * vecmin(inside * time + (1 - inside) * 1)

* VDDL range once the reset is released, so a late ramp fails too
let good = time ge 1150n
let vddl_min_v = vecmin(good * v(vddl) + (1 - good) * 10)
let vddl_max_v = vecmax(good * v(vddl))

* droop of the cycle mean over the burst
let before = (time ge 1250n) * (time le 1400n)
let during = (time ge 1404n) * (time le 1760n)
let droop_mv = 1e3 * (mean(before * v(vddl_mean)) / mean(before) - vecmin(during * v(vddl_mean) + (1 - during) * 10))

* sleep current of both supplies, ten whole cycles from 300 ns after burst_en falls
let asleep = (time ge 2000n) * (time le 2192.31n)
let sleep_ua = -1e6 * mean(asleep * (i(vddd) + i(vdda))) / mean(asleep)

* enables through the ramp and the reset
let ramp = time le 1150n
let ramp_enable_v = vecmax(ramp * v(en_bias_l))
let level = vecmax(ramp * v(en_drv_l))
if level gt ramp_enable_v
  let ramp_enable_v = level
end
let level = vecmax(ramp * v(en_bias_h))
if level gt ramp_enable_v
  let ramp_enable_v = level
end
let level = vecmax(ramp * v(ready))
if level gt ramp_enable_v
  let ramp_enable_v = level
end

* CLK receiver delay, worse of rise and fall
* A failed meas keeps the value it is given here, which fails the row.
let half = vecmax(v(vddd)) / 2
let clk_rise = 1
let clk_fall = 1
meas tran clk_rise trig v(clk) val=$&half rise=1 td=1200n targ v(clk_mid) val=0 rise=1 td=1200n
meas tran clk_fall trig v(clk) val=$&half fall=1 td=1200n targ v(clk_mid) val=0 fall=1 td=1200n
let clk_delay_ns = 1e9 * clk_rise
if clk_fall gt clk_rise
  let clk_delay_ns = 1e9 * clk_fall
end

print ramp_us vddl_min_v vddl_max_v droop_mv sleep_ua ramp_enable_v clk_delay_ns
.endc
