.subckt ilmatch_core vdd vss rfin src drn out
xgbias rfin g vbn vcas vss lna_gbias
xinput g src drn vcas vss lna_input
xbias vbn vcas vbsk vdd vss lna_bias
xtank drn vdd vss lna_tank
xfollower drn out vbsk vdd vss lna_follower
.ends ilmatch_core
