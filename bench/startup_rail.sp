Reference start-up on the IP's own logic rail
.include ../circuit/rail_logic.spice
.include ../circuit/level_in.spice
.include ../circuit/level_up.spice
.include ../circuit/decap.spice
.include ../circuit/ref_beta.spice
.include ../circuit/bias_replica.spice
.include ../build/burst_sequencer.spice
.include package.sp
.csparam supply_level={vdd}
.csparam logic_level={vddd}

* supplies on the board, through the package, ramped over 1 us
Vdda vdda_board 0 pwl(0 0 1u {vdd})
Vddd vddd_board 0 pwl(0 0 1u {vddd})
Xpackage vdda_board vddd_board vdda vddd vss package

* 52 MHz clock through 50 ohm
Vclk clk_src 0 pulse(0 {vddd} 0 100p 100p 9.515n 19.231n)
Rclk clk_src clk 50

* BURST_EN high through the ramp, then a request 1 ns after a clock edge and a
* quick re-enable; RST_N rises 1 us after the supplies are up
Vrst rst_src 0 pwl(0 0 2u 0 2.0001u {vddd})
Rrst rst_src rst_n 50
Ven en_src 0 pwl(0 0 1u {vddd} 1.4u {vddd} 1.4001u 0 2404.875n 0 2404.975n {vddd} 2.7u {vddd} 2.7001u 0 2.78u 0 2.7801u {vddd})
Ren en_src burst_en 50

* logic domain as in burst_driver, settle count of four
Xrail vddd vss vddl en_bias_l rail_logic
Xin_clk vddd vddl vss clk clk_l level_in
Xin_rst vddd vddl vss rst_n rst_l level_in
Xin_en vddd vddl vss burst_en burst_en_l level_in
Xseq vddl vss clk_l rst_l burst_en_l vss vss vddl en_bias_l en_bias_lb en_drv_l en_drv_lb ready_l burst_sequencer
Xup_bias vddl vdda vss en_bias_l en_bias_h en_bias_hb level_up
Xdecap vdda vddd vddl vss decap

* the pre-driver's footer on EN_DRV_L, which this bench leaves out
Cdrv_l en_drv_l vss 100f

* reference, loaded by the bias with its drain and input taps quiet
Xreference vdda vss en_bias_l en_bias_lb en_bias_h en_bias_hb iref_pre iref_bias ref_beta
Xbias vdda vss en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb iref_pre iref_bias vdda vdda vss vss vb_pre vg_c vcas bias_replica

.control
set num_threads=1
save burst_en vddl en_bias_l @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[id]

* ramp with BURST_EN high, sleep, request, quick re-enable
echo "startup_rail: 1 us supply ramp with BURST_EN high, request after 1 us of sleep, re-enable after 80 ns"
tran 0.1n 3u 0 0.5n
let output = @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[id]

* A missing or drifting final current is replaced by 1 A, so every case
* timed against it then reads its whole window and fails the row.
let late = (time ge 1.3u) * (time le 1.4u)
let ramp_final = mean(late * output) / mean(late)
let earlier = (time ge 1.2u) * (time le 1.25u)
if (ramp_final lt 5u) or (abs(mean(earlier * output) / mean(earlier) - ramp_final) gt 0.01 * ramp_final)
  echo "startup_rail: no settled current after the ramp"
  let ramp_final = 1
end
let late = (time ge 2.6u) * (time le 2.7u)
let final = mean(late * output) / mean(late)
let earlier = (time ge 2.5u) * (time le 2.55u)
if (final lt 5u) or (abs(mean(earlier * output) / mean(earlier) - final) gt 0.01 * final)
  echo "startup_rail: no settled current after the request"
  let final = 1
end
let iref_ua = 1e6 * final
let vddl_v = mean(late * v(vddl)) / mean(late)
print iref_ua vddl_v
set reference = "$&final"

* Time each case to the last sample outside 5% of its final current, from the
* end of the ramp or from the BURST_EN edge.
let window = (time ge 1u) * (time lt 1.4u)
let outside = window * (abs(output - ramp_final) gt 0.05 * ramp_final)
let time_ns = 1e9 * abs(vecmax(outside * (time - 1u)))
echo "startup_rail: from the end of the ramp"
print time_ns
let window = (time ge 2404.925n) * (time lt 2.7u)
let outside = window * (abs(output - final) gt 0.05 * final)
let time_ns = 1e9 * abs(vecmax(outside * (time - 2404.925n)))
echo "startup_rail: request after sleep"
print time_ns
let window = (time ge 2.78005u) * (time le 3u)
let outside = window * (abs(output - final) gt 0.05 * final)
let time_ns = 1e9 * abs(vecmax(outside * (time - 2.78005u)))
echo "startup_rail: re-enable"
print time_ns

* the same request after a 20 ns ramp and 1 us of sleep
echo "startup_rail: 20 ns supply ramp, request after 1 us of sleep"
alter @vdda[pwl] = [ 0 0 20n $&supply_level ]
alter @vddd[pwl] = [ 0 0 20n $&logic_level ]
alter @vrst[pwl] = [ 0 0 1.02u 0 1.0201u $&logic_level ]
alter @ven[pwl] = [ 0 0 1116.398n 0 1116.498n $&logic_level ]
tran 0.1n 1.35u 0 0.5n
let output = @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[id]
let final = $reference
let window = (time ge 1116.448n) * (time le 1.35u)
let outside = window * (abs(output - final) gt 0.05 * final)
let time_ns = 1e9 * abs(vecmax(outside * (time - 1116.448n)))
print time_ns
.endc
