v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=drn}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=Ct model=cap_mim_m3_1 W=20 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=drn}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=vss}
T {Ct tunes Ld with the drain parasitics to 2.44 GHz} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RQ1 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=drn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=RQ2 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 360 30 0 0 {name=l7 lab=drn}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=RQ3 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=drn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RQ4 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 480 30 0 0 {name=l13 lab=drn}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 0 0 0 {name=RQ5 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l16 lab=drn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RQ6 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l19 lab=drn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 0 0 0 {name=RQ7 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 660 30 0 0 {name=l22 lab=drn}
C {devices/lab_pin.sym} 640 0 0 0 {name=l23 lab=vss}
T {RQ 7 units of RS's res_high_po in parallel, 204 ohm: gm1 x Rp tracks 1/RS x RQ} 300 50 0 0 0.2 0.2 {}
