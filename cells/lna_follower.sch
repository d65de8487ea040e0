v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=drn}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vbsk}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vbst}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MSF L=0.15 W=180 nf=36 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l1 lab=drn}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l4 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MSK L=1 W=22 nf=22 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l5 lab=vbsk}
C {devices/lab_pin.sym} 120 70 0 1 {name=l6 lab=out}
C {devices/lab_pin.sym} 120 100 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 130 0 1 {name=l8 lab=vss}
T {MSF 36 x 5 um: gm 21 mS at 1.3 mA, out near 1.0 V} 240 -160 0 0 0.2 0.2 {}
T {MSK 22 x 1 um, L 1: 22 x the vbsk diode,
MSF at least 0.8 mA at ss_cold and the crossings
with 2 sigma of the diode's mismatch} 0 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MSK2 L=1 W=13 nf=13 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 100 0 0 {name=l9 lab=vbsk}
C {devices/lab_pin.sym} 520 70 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 520 100 0 1 {name=l11 lab=vss}
N 520 130 520 220 {lab=boost}
C {devices/lab_pin.sym} 520 180 0 1 {name=l12 lab=boost}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MNW L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 250 0 0 {name=l13 lab=vbst}
C {devices/lab_pin.sym} 520 250 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 520 280 0 1 {name=l15 lab=vss}
T {MSK2 13 x 1 um, L 1: +0.7 mA into MSF in HL at tt, one finger over 12 for the drop on MNW} 560 60 0 0 0.2 0.2 {}
T {MNW 30 um, L 0.15: on in HL, under 15 mV at ss_cold so MSK2 stays saturated} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=Cbsk model=cap_mim_m3_1 W=20 L=20 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l16 lab=vbsk}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l17 lab=vss}
T {Cbsk 2.5 pF, 7 x the gates on vbsk: holds vbsk against the charge MSK2 takes when vbst switches} 1400 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=en_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MEBK L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 100 0 0 {name=l18 lab=en_n}
C {devices/lab_pin.sym} 920 70 0 1 {name=l19 lab=vbsk}
C {devices/lab_pin.sym} 920 100 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 920 130 0 1 {name=l21 lab=vss}
T {MEBK W 1: vbsk to vss while en is low, so MSK and MSK2 leak only; under 2 fF on vbsk} 860 170 0 0 0.2 0.2 {}
