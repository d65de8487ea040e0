v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by lna_bias.py beside this file. Change the script, then run make schematics.} 100 -760 0 0 0.2 0.2 {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=vbn}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=vbsk}
C {devices/iopin.sym} 100 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 -480 0 0 {name=p4 lab=vss}
T {PMOS MIRROR} 850 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MP2 L=2 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l2 lab=vgp}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l3 lab=vgp}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l4 lab=vdd}
T {W/L 40: Vdsat fits ff_hot, 160 um2: match} 1390 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -600 0 0 {name=MP1 L=2 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 -630 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 870 -570 0 1 {name=l6 lab=vgn}
C {devices/lab_pin.sym} 830 -600 0 0 {name=l7 lab=vgp}
C {devices/lab_pin.sym} 870 -600 0 1 {name=l8 lab=vdd}
T {unit copy: 1x into MB1} 940 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -600 0 0 {name=MPRA L=2 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1770 -570 0 1 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 1730 -600 0 0 {name=l11 lab=vgp}
C {devices/lab_pin.sym} 1770 -600 0 1 {name=l12 lab=vdd}
T {3 units: 3x into MR} 1840 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MPRB L=2 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l15 lab=vgp}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l16 lab=vdd}
T {3 units: 3x into MR} 2290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -600 0 0 {name=MPRC L=2 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2670 -630 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2670 -570 0 1 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 2630 -600 0 0 {name=l19 lab=vgp}
C {devices/lab_pin.sym} 2670 -600 0 1 {name=l20 lab=vdd}
T {3 units: 3x into MR} 2740 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -600 0 0 {name=MPK L=2 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 -630 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 3120 -570 0 1 {name=l22 lab=vbsk}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l23 lab=vgp}
C {devices/lab_pin.sym} 3120 -600 0 1 {name=l24 lab=vdd}
T {unit copy: 1x into MKR} 3190 -620 0 0 0.2 0.2 {}
T {CONSTANT-GM CORE} 400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=MB1 L=3 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l25 lab=vgn}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l27 lab=vgn}
C {devices/lab_pin.sym} 870 -300 0 1 {name=l28 lab=vss}
T {L 3 um, 30 um2: Vt match, W/L sets 50 uA} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MB2A L=3 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l29 lab=vgp}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l30 lab=ns}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l31 lab=vgn}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l32 lab=vss}
T {4x MB1: K = 4 sets gm = 1/RS} 1390 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -300 0 0 {name=MB2B L=3 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 -330 0 1 {name=l33 lab=vgp}
C {devices/lab_pin.sym} 1770 -270 0 1 {name=l34 lab=ns}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l35 lab=vgn}
C {devices/lab_pin.sym} 1770 -300 0 1 {name=l36 lab=vss}
T {4x MB1: K = 4 sets gm = 1/RS} 1840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MB2C L=3 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l37 lab=vgp}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l38 lab=ns}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l39 lab=vgn}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l40 lab=vss}
T {4x MB1: K = 4 sets gm = 1/RS} 2290 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -300 0 0 {name=MB2D L=3 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2670 -330 0 1 {name=l41 lab=vgp}
C {devices/lab_pin.sym} 2670 -270 0 1 {name=l42 lab=ns}
C {devices/lab_pin.sym} 2630 -300 0 0 {name=l43 lab=vgn}
C {devices/lab_pin.sym} 2670 -300 0 1 {name=l44 lab=vss}
T {4x MB1: K = 4 sets gm = 1/RS} 2740 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 -300 0 0 {name=RS1 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -330 0 1 {name=l45 lab=ns}
C {devices/lab_pin.sym} 3100 -270 0 1 {name=l46 lab=nr}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l47 lab=vss}
T {resistor unit: RS tracks RQ} 3170 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 -150 0 0 {name=RS2 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -180 0 1 {name=l48 lab=nr}
C {devices/lab_pin.sym} 3100 -120 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l50 lab=vss}
T {2 units: RS 2.86 kohm, 143 mV} 3170 -170 0 0 0.2 0.2 {}
T {OUTPUT LEGS} 400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=MR L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 870 30 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 830 0 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 870 0 0 1 {name=l54 lab=vss}
T {1/12 slice of M1: M1 runs at 12x} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MKR L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l55 lab=vbsk}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l57 lab=vbsk}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l58 lab=vss}
T {1/20 of MSK: MSK runs at 20x} 1390 -20 0 0 0.2 0.2 {}
T {START-UP} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 200 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 170 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1770 230 0 1 {name=l60 lab=su}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1770 200 0 1 {name=l62 lab=vdd}
T {L 10 um: weak pull-up, 0.8 to 1.6 uA} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MSD L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l63 lab=su}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l65 lab=vgn}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l66 lab=vss}
T {W/L 1: pulls su low once vgn is up} 2290 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 200 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2670 170 0 1 {name=l67 lab=vgp}
C {devices/lab_pin.sym} 2670 230 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2630 200 0 0 {name=l69 lab=su}
C {devices/lab_pin.sym} 2670 200 0 1 {name=l70 lab=vss}
T {small: kicks vgp low while su is high} 2740 180 0 0 0.2 0.2 {}
