.subckt lna_bias vbn vcas vbsk vdd vss
XMP2 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=8
XMB1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 L=2 W=35 nf=7
XMB2A vgp vgn ns vss sky130_fd_pr__nfet_01v8 L=2 W=35 nf=7
+ ad=1 as=1
XMB2B vgp vgn ns vss sky130_fd_pr__nfet_01v8 L=2 W=35 nf=7
XMSD su vgn vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4
.ends
.subckt lna_tank drn vdd vss
XRQ1 drn vdd vss sky130_fd_pr__res_high_po W=1.41 L=5
.ends
