* ilmatch_core, extracted by Magic
.subckt ilmatch_core vdd vss rfin src drn out hl en
X0 xinput_mid g src vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 src g xinput_mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 xinput_mid vcas drn vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 drn vcas xinput_mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 vdd drn out vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 out vbsk vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X6 vss vbsk out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=1
X7 vdd drn vss sky130_fd_pr__res_high_po_1p41 l=5
X8 drn vdd vss sky130_fd_pr__res_high_po_1p41 l=5
X9 vbn vcas xbias_nrd vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X10 vcas xbias_vgp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X11 g net_27_32_81_15 vss sky130_fd_pr__res_high_po_1p41 l=5
X12 g rfin sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X13 vss vss vss sky130_fd_pr__res_high_po_1p41 l=5
X14 vbsk vbsk vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
C0 drn vss 12.5f
C1 g vss 3.1f
.ends
