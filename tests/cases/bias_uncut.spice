.subckt lna_bias vbn vcas vbsk vdd vss
XMB1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 L=2 W=35 nf=7
XMSD su vgn vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4
.ends
