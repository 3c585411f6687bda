Output stage alone into its matching network
.include ../circuit/pa_core.spice
.include ../circuit/match_net.spice
.include ../circuit/ind_q8.spice

* supply at the pin
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.1

* cascode gate from a divider, 0.9 of the supply
Rcas_top vdda vcas 1k
Rcas_bottom vcas 0 9k

* gate drive, 0.7 V peak on 0.45 V of class-C bias through 10 ohm
Vgp gp_src 0 dc 0.45 sin(0.45 0.7 1.75g 0 0 0)
Vgn gn_src 0 dc 0.45 sin(0.45 0.7 1.75g 0 0 180)
Rgp gp_src gp 10
Rgn gn_src gn 10

Xdut 0 gp gn vcas dp dn pa_core
Xmatch vdda 0 dp dn outp outn match_net

* load
Rlp outp 0 50
Rln outn 0 50

.save v(outp) v(outn) v(dp) v(dn)

.control
set num_threads=1
tran 5p 40n 0 5p

* last ten cycles, after the tank has settled
let vout = v(outp) - v(outn)
meas tran vout_rms rms vout from=34.2857n to=40n
meas tran vout_rms_early rms vout from=28.5714n to=34.2857n
let pout_dbm = 10*log10(vout_rms^2/100/1m)
let pout_drift_db = 20*log10(vout_rms/vout_rms_early)
meas tran dp_peak max v(dp) from=28.5714n to=40n
meas tran dn_peak max v(dn) from=28.5714n to=40n
let vdrain_peak_v = max(dp_peak, dn_peak)
print pout_dbm
print pout_drift_db
print vdrain_peak_v
.endc
