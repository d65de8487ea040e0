v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=drn}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=gmd}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=drn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vcas}
C {devices/lab_pin.sym} 220 0 0 0 {name=l3 lab=vss}
T {M2 48 x 5 um, M1's width: cascode node near 150 fF} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=240 nf=96 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 100 0 0 {name=l4 lab=g}
C {devices/lab_pin.sym} 220 70 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 220 130 0 0 {name=l5 lab=src}
C {devices/lab_pin.sym} 220 100 0 0 {name=l6 lab=vss}
T {M1 96 x 2.5 um: gm1 near 38 mS at 2.9 mA, 16 x the replica MR} 140 170 0 0 0.2 0.2 {}
T {2.5 um fingers in two rows, each gated at both ends: RG 1.72 ohm on the board} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=Cex model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l7 lab=g}
C {devices/lab_pin.sym} 500 130 0 0 {name=l8 lab=src}
T {Cex 170 fF: sets Ctot near 540 fF for Qin = 1.2} 600 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MD L=0.15 W=230 nf=46 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l12 lab=mid}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l13 lab=gmd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l14 lab=vss}
T {MD 46 x 5 um, M2's finger: in HL it takes 46/94 of M1's current. Its load on drn adds about 0.25 dB} 340 -260 0 0 0.2 0.2 {}
T {to the 5.84 dB of the width ratio: step 6.09 dB at tt on the extracted core, 6.30 dB on the schematic} 340 -240 0 0 0.2 0.2 {}
T {Drawn in one row with M2 as M2 MD M2 MD M2, 12 23 24 23 12 fingers, both centroids in the middle} 340 -220 0 0 0.2 0.2 {}
T {Off in HG, it adds its source junction and overlap to mid, 133 fF on the extracted core} 340 -200 0 0 0.2 0.2 {}
