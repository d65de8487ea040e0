v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=hl}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=gmd}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vbst}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vcasd}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
N -20 -100 -20 0 {lab=hl}
N -60 -50 -20 -50 {lab=hl}
C {devices/lab_pin.sym} -60 -50 0 0 {name=l5 lab=hl}
N 20 -70 20 -30 {lab=hl_n}
N 20 -50 80 -50 {lab=hl_n}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l6 lab=hl_n}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 320 30 0 1 {name=l10 lab=vss}
N 280 -100 280 0 {lab=hl_n}
N 240 -50 280 -50 {lab=hl_n}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l11 lab=hl_n}
N 320 -70 320 -30 {lab=vbst}
N 320 -50 380 -50 {lab=vbst}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l12 lab=vbst}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPS L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l13 lab=vcasd}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l14 lab=vcasd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=l16 lab=vss}
N 580 -100 580 0 {lab=hl_n}
N 540 -50 580 -50 {lab=hl_n}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l17 lab=hl_n}
N 620 -70 620 -30 {lab=gmd}
N 620 -50 680 -50 {lab=gmd}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l18 lab=gmd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cgmd model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
N 800 -50 800 -30 {lab=gmd}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l19 lab=gmd}
C {devices/lab_pin.sym} 800 30 0 1 {name=l20 lab=vss}
T {MODE INVERTERS} -60 -220 0 0 0.2 0.2 {}
T {MPA, MNA: hl_n from hl, on vdd} -60 90 0 0 0.2 0.2 {}
T {MPB, MNB: vbst = hl, drives MNW's 30 um gate in the follower} -60 110 0 0 0.2 0.2 {}
T {MD GATE SWITCH} 540 -220 0 0 0.2 0.2 {}
T {Supplied from vcasd and driven by hl_n, so gmd is vcasd only when hl is 1.} 540 90 0 0 0.2 0.2 {}
T {Driven by hl it would select HL while hl is 0.} 540 110 0 0 0.2 0.2 {}
T {MPS W 4, body on vcasd: without body effect it keeps its overdrive at ss_cold,} 540 140 0 0 0.2 0.2 {}
T {where vcasd is only about 0.4 V above its threshold} 540 160 0 0 0.2 0.2 {}
T {MNS W 1: holds gmd at vss in HG} 540 190 0 0 0.2 0.2 {}
T {Cgmd 1.0 pF: MD's gate at RF ground in HL whatever MPS's resistance.} 540 220 0 0 0.2 0.2 {}
T {Its size trims the step with MD's fingers. A larger one slows the entry} 540 240 0 0 0.2 0.2 {}
T {into HL because the vcas leg must charge it} 540 260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -200 10 0 0 {name=p8 lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPE L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNE L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 530 0 1 {name=l24 lab=vss}
N -20 400 -20 500 {lab=en}
N -60 450 -20 450 {lab=en}
C {devices/lab_pin.sym} -60 450 0 0 {name=l25 lab=en}
N 20 430 20 470 {lab=en_n}
N 20 450 80 450 {lab=en_n}
C {devices/lab_pin.sym} 80 450 0 1 {name=l26 lab=en_n}
T {ENABLE INVERTER} -60 300 0 0 0.2 0.2 {}
T {MPE, MNE: en_n from en, on vdd, sized as hl's.} -60 590 0 0 0.2 0.2 {}
T {en_n drives the pull-downs on vgn, vbn, su and vbsk and MSP's 4 um2 gate, about 50 fF} -60 610 0 0 0.2 0.2 {}
