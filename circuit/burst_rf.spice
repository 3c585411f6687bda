* Burst driver RF chain and bias
.include ref_beta.spice
.include bias_replica.spice
.include predriver.spice
.include pa_core.spice
.include match_net.spice
.include ind_q8.spice
.include decap.spice

.subckt burst_rf VDDA VDDD VDDL VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN_BIAS_L EN_BIAS_LB EN_BIAS_H EN_BIAS_HB EN_DRV_L EN_DRV_LB

* reference and bias
Xref VDDA VSS EN_BIAS_L EN_BIAS_LB EN_BIAS_H EN_BIAS_HB IREF_PRE IREF_BIAS ref_beta
Xbias VDDA VSS EN_BIAS_L EN_BIAS_LB EN_BIAS_H EN_BIAS_HB EN_DRV_L EN_DRV_LB IREF_PRE IREF_BIAS DP DN RFIN_P RFIN_N VB_PRE VG_C VCAS bias_replica

* signal path
Xpre VDDA VSS EN_DRV_L RFIN_P RFIN_N VB_PRE VG_C GP GN predriver
Xcore VSS GP GN VCAS DP DN pa_core
Xmatch VDDA VSS DP DN RFOUT_P RFOUT_N match_net
Xdecap VDDA VDDD VDDL VSS decap

* estimated wire loads
CWGP GP VSS 25f
CWGN GN VSS 25f
CWDP DP VSS 40f
CWDN DN VSS 40f
CWVG VG_C VSS 20f
CWVC VCAS VSS 20f
CWVB VB_PRE VSS 15f
.ends burst_rf
