.subckt ilmatch_core vdd vss rfin src drn out hl en
X0 xbias_vgp xbias_vgn xbias_ns vss sky130_fd_pr__nfet_01v8 w=5 l=2
X1 xbias_vgn xbias_vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
X2 xbias_ns xbias_vgn xbias_vgp vss sky130_fd_pr__nfet_01v8 w=5 l=2
C0 xbias_vgn vss 1f
.ends
