* Burst driver top level
.include ref_beta.spice
.include bias_replica.spice
.include predriver.spice
.include pa_core.spice
.include match_net.spice
.include ind_q8.spice
.include decap.spice

.subckt burst_rf VDDA VDDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN_BIAS EN_DRV

* reference and bias
Xref VDDA VSS EN_BIAS IREF_PRE IREF_BIAS ref_beta
Xbias VDDA VSS EN_BIAS IREF_PRE IREF_BIAS DP DN VB_PRE VG_C VCAS bias_replica

* signal path
Xpre VDDA VSS EN_DRV RFIN_P RFIN_N VB_PRE VG_C GP GN predriver
Xcore VSS GP GN VCAS DP DN pa_core
Xmatch VDDA VSS DP DN RFOUT_P RFOUT_N match_net
Xdecap VDDA VDDD VSS decap

* estimated wire loads
CWGP GP VSS 25f
CWGN GN VSS 25f
CWDP DP VSS 40f
CWDN DN VSS 40f
CWVG VG_C VSS 20f
CWVC VCAS VSS 20f
CWVB VB_PRE VSS 15f
.ends burst_rf

.subckt burst_driver VDDA VDDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N CLK RST_N BURST_EN READY

* sequencer, settle count of four
Xseq VDDD VSS CLK RST_N BURST_EN VSS VSS VDDD EN_BIAS EN_DRV READY burst_sequencer

Xrf VDDA VDDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN_BIAS EN_DRV burst_rf
.ends burst_driver
