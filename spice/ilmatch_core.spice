.subckt ilmatch_core vdd vss rfin src drn out hl en
xgbias rfin g vbn vcas vcasd vss lna_gbias
xinput g src drn vcas gmd vdd vss lna_input
xbias vbn vcas vbsk vdd vss en en_n lna_bias
xmode hl gmd vbst vcasd vdd vss en en_n lna_mode
xtank drn vdd vss lna_tank
xfollower drn out vbsk vbst vdd vss en_n lna_follower
.ends ilmatch_core
