v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=g}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -200 -70 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -200 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -10 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=Cdc model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=g}
T {Cdc 3.2 pF: 20 ohm at 2.44 GHz, part of the series match} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 150 0 0 {name=RB W=1 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 120 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 100 180 0 0 {name=l4 lab=g}
C {devices/lab_pin.sym} 80 150 0 0 {name=l5 lab=vss}
T {RB 15 kohm: noise term Rs(1+4Qin^2)/RB near 0.02, gate settles in 50 ns} 130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=Cbn model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 100 330 0 0 {name=l7 lab=vss}
T {Cbn 2.4 pF: shorts MR's noise on vbn at RF} 130 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=Rcas W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l9 lab=vcas}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vss}
T {Rcas 7 kohm with Ccas: supply noise off the cascode gate above 15 MHz} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=Ccas model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 0 {name=l11 lab=vcas}
C {devices/lab_pin.sym} 400 180 0 0 {name=l12 lab=vss}
T {Ccas 1.6 pF: M2 gate held at RF ground} 430 140 0 0 0.2 0.2 {}
