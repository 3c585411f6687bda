Reference start-up
.csparam supply_level={vdd}
.csparam enable_level=1
.param logic_ratio={0.78*vddd/vdd}

* supplies
Vsupply supply 0 PWL(0 {vdd})
Rsupply supply vdda 0.1

* Scale the unit enable to each level and its complement, with the logic
* level at its share of the supply, so the supply ramps carry every enable with them.
Venable enable_source 0 PWL(0 0)
Bbias_l bias_l_src 0 V = v(enable_source) * {logic_ratio} * v(supply)
Bbias_lb bias_lb_src 0 V = (1 - v(enable_source)) * {logic_ratio} * v(supply)
Bbias_h bias_h_src 0 V = v(enable_source) * v(supply)
Bbias_hb bias_hb_src 0 V = (1 - v(enable_source)) * v(supply)
Rbias_l bias_l_src en_bias_l 1k
Rbias_lb bias_lb_src en_bias_lb 1k
Rbias_h bias_h_src en_bias_h 1k
Rbias_hb bias_hb_src en_bias_hb 1k

* drive enable off
Bdrv_lb drv_lb_src 0 V = {logic_ratio} * v(supply)
Rdrv_l 0 en_drv_l 1k
Rdrv_lb drv_lb_src en_drv_lb 1k

* reference
Xreference vdda 0 en_bias_l en_bias_lb en_bias_h en_bias_hb iref_pre iref_bias ref_beta

* load
Xbias vdda 0 en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb iref_pre iref_bias vdda vdda 0 0 vb_pre vg_c vcas bias_replica

* measure
.control
set num_threads=1
let high = enable_level
let rail = supply_level
save en_bias_l vdda i(vsupply) @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmn0.msky130_fd_pr__nfet_01v8[id]

* wake from sleep, re-enable after gaps of 2, 5, 10, 20 and 50 ns, then sleep
echo "startup: wake and re-enable"
alter @venable[pwl] = [ 0 0 20n 0 20.1n $&high 320n $&high 320.1n 0 322.1n 0 322.2n $&high 622.2n $&high 622.3n 0 627.3n 0 627.4n $&high 927.4n $&high 927.5n 0 937.5n 0 937.6n $&high 1237.6n $&high 1237.7n 0 1257.7n 0 1257.8n $&high 1557.8n $&high 1557.9n 0 1607.9n 0 1608n $&high 1908n $&high 1908.1n 0 ]
tran 50p 2208n 0 50p
let output = @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[id]
let supply_current = -i(vsupply)

* read the settled load current of the first wake
let late = (time ge 300n) * (time le 320n)
let final = mean(late * output) / mean(late)
let earlier = (time ge 260n) * (time le 270n)
let drift = abs(mean(earlier * output) / mean(earlier) - final)
let iref_ua = 1e6 * final

* A missing or drifting final current is replaced by 1 A, so every case
* then reads the whole record and fails the row.
if (final lt 5u) or (drift gt 0.01 * final)
  echo "startup: no settled current after the first wake"
  let final = 1
end
let bias = @m.xbias.xmn0.msky130_fd_pr__nfet_01v8[id]
let iref_bias_ua = 1e6 * mean(late * bias) / mean(late)
let burst_ua = 1e6 * mean(late * supply_current) / mean(late)
let asleep = (time ge 2150n) * (time le 2208n)
let sleep_ua = 1e6 * mean(asleep * supply_current) / mean(asleep)
print iref_ua iref_bias_ua burst_ua sleep_ua
set reference = "$&final"

* Time each wake to the last sample outside 5% of final. The window ends
* before the next enable edge, whose switches now act within 50 ps.
foreach edge 20.05n 322.15n 627.35n 937.55n 1257.75n 1608.05n
  let start = $edge
  let window = (time ge start) * (time le start + 299.5n)
  let outside = window * (abs(output - final) gt 0.05 * final)
  let time_ns = 1e9 * abs(vecmax(outside * (time - start)))
  echo "startup: enable at $edge s"
  print time_ns
end

* start from every node at 0 with the supply up
echo "startup: zero state"
alter @venable[pwl] = [ 0 0 0.1n $&high ]
tran 50p 400n 0 50p uic
let output = @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[id]
let final = $reference
let window = time ge 0.05n
let outside = window * (abs(output - final) gt 0.05 * final)
let time_ns = 1e9 * abs(vecmax(outside * (time - 0.05n)))
print time_ns

* ramp the supply over 1 us with enable high
echo "startup: supply ramp, enable high"
alter @vsupply[pwl] = [ 0 0 1u $&rail ]
alter @venable[pwl] = [ 0 $&high ]
tran 100p 1400n 0 100p uic
let output = @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[id]
let final = $reference
let window = time ge 1u
let outside = window * (abs(output - final) gt 0.05 * final)
let time_ns = 1e9 * abs(vecmax(outside * (time - 1u)))
print time_ns

* ramp the supply again with enable rising at a third of it
echo "startup: supply ramp, enable rising during it"
alter @venable[pwl] = [ 0 0 333n 0 333.1n $&high ]
tran 100p 1400n 0 100p uic
let output = @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[id]
let final = $reference
let window = time ge 1u
let outside = window * (abs(output - final) gt 0.05 * final)
let time_ns = 1e9 * abs(vecmax(outside * (time - 1u)))
print time_ns
.endc
.end
