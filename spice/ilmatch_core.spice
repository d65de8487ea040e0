.subckt ilmatch_core vdd vss rfin src drn out
xgbias rfin g vbn vcas vss lna_gbias
xinput gate src drn vcas vss lna_input
xbias vbn vcas vbsk vdd vss lna_bias
xtank drn vdd vss lna_tank
xfollower drn out vbsk vdd vss lna_follower

* M1 gate resistance, which neither the models (rgatemod 0) nor extraction give:
* 48 fingers of 5 um, 48 ohm/sq poly contacted at both ends (Rf/12) plus one
* licon at each finger end
rgate g gate 4.4

* WIRE LOADS
cwire_g g vss 15f
cwire_src src vss 10f
cwire_drn drn vss 25f
cwire_out out vss 10f
cwire_vbn vbn vss 5f
cwire_vbsk vbsk vss 5f
cwire_vcas vcas vss 5f
.ends ilmatch_core
