* Burst driver top level
.include burst_rf.spice
.include rail_logic.spice
.include level_in.spice
.include level_up.spice

.subckt burst_driver VDDA VDDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N CLK RST_N BURST_EN READY

* logic supply
Xrail VDDD VSS VDDL EN_BIAS_L rail_logic

* receivers
Xin_clk VDDD VDDL VSS CLK clk_l level_in
Xin_rst VDDD VDDL VSS RST_N rst_l level_in
Xin_en VDDD VDDL VSS BURST_EN burst_en_l level_in

* sequencer on the logic rail, settle count of four
Xseq VDDL VSS clk_l rst_l burst_en_l VSS VSS VDDL EN_BIAS_L EN_BIAS_LB EN_DRV_L EN_DRV_LB ready_l burst_sequencer

* level shifters
Xup_bias VDDL VDDA VSS EN_BIAS_L EN_BIAS_H EN_BIAS_HB level_up
Xup_ready VDDL VDDD VSS ready_l READY ready_b level_up

Xrf VDDA VDDD VDDL VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN_BIAS_L EN_BIAS_LB EN_BIAS_H EN_BIAS_HB EN_DRV_L EN_DRV_LB burst_rf
.ends burst_driver
