v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -600 0 0 {name=p1 lab=vbn}
C {devices/iopin.sym} -700 -570 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} -700 -540 0 0 {name=p3 lab=vbsk}
C {devices/iopin.sym} -700 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -700 -480 0 0 {name=p5 lab=vss}
N -400 -520 2440 -520 {}
C {devices/lab_pin.sym} -400 -520 0 0 {name=l1 lab=vdd}
N -380 0 2440 0 {}
C {devices/lab_pin.sym} -380 0 0 0 {name=l2 lab=vss}
T {PMOS MIRROR} 0 -640 0 0 0.2 0.2 {}
T {unit W 40 L 2: long for a ratio that holds over the supply, W/L 20 keeps Vsd in saturation at ss_cold} 0 -610 0 0 0.2 0.2 {}
T {MP1 into MB1, MP2 diode, MPR1-3 into MR (3 x), MPC into the vcas leg, MPK into MKR} 400 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MP1 L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -440 0 1 {name=bMP1 lab=vdd}
N 20 -470 20 -520 {}
N -20 -440 -20 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MP2 L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -440 0 1 {name=bMP2 lab=vdd}
N 320 -470 320 -520 {}
N 280 -440 280 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MPR1 L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -440 0 1 {name=bMPR1 lab=vdd}
N 720 -470 720 -520 {}
N 680 -440 680 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -440 0 0 {name=MPR2 L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -440 0 1 {name=bMPR2 lab=vdd}
N 840 -470 840 -520 {}
N 800 -440 800 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -440 0 0 {name=MPR3 L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 -440 0 1 {name=bMPR3 lab=vdd}
N 960 -470 960 -520 {}
N 920 -440 920 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -440 0 0 {name=MPC L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=bMPC lab=vdd}
N 1320 -470 1320 -520 {}
N 1280 -440 1280 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -440 0 0 {name=MPK L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=bMPK lab=vdd}
N 2420 -470 2420 -520 {}
N 2380 -440 2380 -380 {}
N -180 -380 2380 -380 {}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l3 lab=vgp}
T {CONSTANT-GM CORE} 0 40 0 0 0.2 0.2 {}
T {MB1, MB2A-D W 35 L 0.5: W/L 70 puts MB1 near MR's gm/Id at every corner, so gm1 x RS stays within 5 % of tt} 0 65 0 0 0.2 0.2 {}
T {K = 4, RS one unit of the RQ resistor beside two in series (0.95 kohm, about 57 mV): gm1 x RQ holds over process and temperature} 0 90 0 0 0.2 0.2 {}
N 20 -410 20 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MB1 L=0.5 W=35 nf=7 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -250 0 1 {name=bMB1 lab=vss}
N -20 -320 20 -320 {}
N -20 -320 -20 -250 {}
N -20 -250 -20 -190 {}
N 20 -220 20 0 {}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l4 lab=vgn}
N 320 -410 320 -380 {}
N 320 -380 320 -300 {}
N 320 -300 680 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MB2A L=0.5 W=35 nf=7 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -250 0 1 {name=bMB2A lab=vss}
N 320 -280 320 -300 {}
N 280 -250 280 -190 {}
N 320 -220 320 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -250 0 0 {name=MB2B L=0.5 W=35 nf=7 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -250 0 1 {name=bMB2B lab=vss}
N 440 -280 440 -300 {}
N 400 -250 400 -190 {}
N 440 -220 440 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -250 0 0 {name=MB2C L=0.5 W=35 nf=7 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -250 0 1 {name=bMB2C lab=vss}
N 560 -280 560 -300 {}
N 520 -250 520 -190 {}
N 560 -220 560 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -250 0 0 {name=MB2D L=0.5 W=35 nf=7 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -250 0 1 {name=bMB2D lab=vss}
N 680 -280 680 -300 {}
N 640 -250 640 -190 {}
N 680 -220 680 -160 {}
N -20 -190 640 -190 {}
N 320 -160 680 -160 {}
C {devices/lab_pin.sym} 680 -160 0 1 {name=l5 lab=ns}
C {sky130_fd_pr/res_high_po.sym} 500 -100 0 0 {name=RS W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=bRS lab=vss}
N 500 -160 500 -130 {}
N 500 -70 500 0 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=RS2 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=tRS2 lab=ns}
C {devices/lab_pin.sym} 0 280 0 0 {name=eRS2 lab=rs1}
C {devices/lab_pin.sym} -20 250 0 0 {name=bRS2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 250 0 0 {name=RS3 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 220 0 0 {name=tRS3 lab=rs1}
C {devices/lab_pin.sym} 100 280 0 0 {name=eRS3 lab=vss}
C {devices/lab_pin.sym} 80 250 0 0 {name=bRS3 lab=vss}
T {RS2-RS3: two units in series beside RS, so RS is 2/3 of a unit and gm1 12.7 % above the L 2 core on one unit} 0 320 0 0 0.2 0.2 {}
T {REPLICA} 720 -560 0 0 0.2 0.2 {}
T {MR 6 fingers of M1's kind (2.5 um): M1 runs at 16 x MR} 900 -130 0 0 0.2 0.2 {}
T {MRC 3 fingers of M2's kind at M2's density: MR's drain follows M1's} 900 -260 0 0 0.2 0.2 {}
N 720 -410 720 -340 {}
N 840 -410 840 -340 {}
N 960 -410 960 -340 {}
N 720 -340 960 -340 {}
C {devices/lab_pin.sym} 960 -340 0 1 {name=l6 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 840 -250 0 0 {name=MRC L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -250 0 1 {name=bMRC lab=vss}
N 860 -280 860 -340 {}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l7 lab=vcas}
N 860 -220 860 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -130 0 0 {name=MR L=0.15 W=15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -130 0 1 {name=bMR lab=vss}
N 820 -130 760 -130 {}
N 760 -130 760 -340 {}
N 860 -100 860 0 {}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l8 lab=nrd}
T {CASCODE BIAS} 1300 -560 0 0 0.2 0.2 {}
T {MCAS one finger of M2's kind over RCAS1-9 (9 units):} 1420 -300 0 0 0.2 0.2 {}
T {vcas = Vgs(M2) + 9 I Runit, so M1 and MR sit near 0.65 V} 1420 -280 0 0 0.2 0.2 {}
N 1320 -410 1320 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=MCAS L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=bMCAS lab=vss}
N 1280 -250 1280 -320 {}
N 1280 -320 1320 -320 {}
N 1320 -320 1400 -320 {}
C {devices/lab_pin.sym} 1400 -320 0 1 {name=l9 lab=vcas}
N 1320 -220 1320 -205 {}
N 1320 -205 1320 -190 {}
C {devices/lab_pin.sym} 1320 -205 0 0 {name=l15 lab=ncas}
T {MKR W 1 L 1: 1/22 of MSK} 2460 -250 0 0 0.2 0.2 {}
N 2420 -410 2420 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=MKR L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=bMKR lab=vss}
N 2380 -250 2380 -320 {}
N 2380 -320 2420 -320 {}
N 2420 -320 2500 -320 {}
C {devices/lab_pin.sym} 2500 -320 0 1 {name=l10 lab=vbsk}
N 2420 -220 2420 0 {}
T {START-UP} -420 -640 0 0 0.2 0.2 {}
T {MSP L 10: weak pull-up, about 1 uA} -420 -610 0 0 0.2 0.2 {}
T {MSD W 20 L 1: holds su low once the core runs (vgn 0.65 to 0.72 V)} -420 -150 0 0 0.2 0.2 {}
T {MSU: kicks vgp low while su is high} -420 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -440 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -440 0 1 {name=bMSP lab=vdd}
N -380 -470 -380 -520 {}
C {devices/lab_pin.sym} -420 -440 0 0 {name=l11 lab=en_n}
N -380 -410 -380 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -250 0 0 {name=MSD L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -250 0 1 {name=bMSD lab=vss}
C {devices/lab_pin.sym} -420 -250 0 0 {name=l12 lab=vgn}
N -380 -220 -380 0 {}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l13 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -250 0 1 {name=bMSU lab=vss}
N -180 -280 -180 -380 {}
N -220 -250 -300 -250 {}
N -300 -250 -300 -330 {}
N -300 -330 -380 -330 {}
N -180 -220 -180 0 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -160 0 0 {name=RCAS1 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -160 0 0 {name=bRCAS1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 -160 0 0 {name=RCAS2 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -160 0 0 {name=bRCAS2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 -160 0 0 {name=RCAS3 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -160 0 0 {name=bRCAS3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -160 0 0 {name=RCAS4 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=bRCAS4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 -160 0 0 {name=RCAS5 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -160 0 0 {name=bRCAS5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 -160 0 0 {name=RCAS6 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=bRCAS6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 -160 0 0 {name=RCAS7 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -160 0 0 {name=bRCAS7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 -160 0 0 {name=RCAS8 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -160 0 0 {name=bRCAS8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 -160 0 0 {name=RCAS9 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -160 0 0 {name=bRCAS9 lab=vss}
N 1320 -130 1420 -130 {}
N 1420 -190 1520 -190 {}
N 1520 -130 1620 -130 {}
N 1620 -190 1720 -190 {}
N 1720 -130 1820 -130 {}
N 1820 -190 1920 -190 {}
N 1920 -130 2020 -130 {}
N 2020 -190 2120 -190 {}
N 2120 -130 2300 -130 {}
N 2300 -130 2300 0 {}
C {devices/iopin.sym} -700 -450 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -700 -420 0 0 {name=p7 lab=en_n}
T {POWER-DOWN} 2800 -640 0 0 0.2 0.2 {}
T {en low: vgp to vdd, vgn and vbn to vss, su held low so MSU cannot kick against them} 2800 -610 0 0 0.2 0.2 {}
T {MSP's gate on en_n: off with the bias, on again as en rises, so su climbs and kicks the core once} 2800 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -440 0 0 {name=MEGP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -440 0 1 {name=bMEGP lab=vdd}
N 2820 -470 2820 -520 {}
C {devices/lab_pin.sym} 2780 -440 0 0 {name=l16 lab=en}
N 2820 -410 2820 -380 {}
C {devices/lab_pin.sym} 2820 -380 0 1 {name=l17 lab=vgp}
T {MEGP W 1: pulls vgp up against the four MB2 units (about 50 uA) as en falls, under 2 fF on vgp} 2900 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=MEGN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -250 0 1 {name=bMEGN lab=vss}
C {devices/lab_pin.sym} 2780 -250 0 0 {name=l18 lab=en_n}
N 2820 -280 2820 -320 {}
C {devices/lab_pin.sym} 2820 -320 0 1 {name=l19 lab=vgn}
N 2820 -220 2820 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -250 0 0 {name=MEBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 -250 0 1 {name=bMEBN lab=vss}
C {devices/lab_pin.sym} 3080 -250 0 0 {name=l20 lab=en_n}
N 3120 -280 3120 -320 {}
C {devices/lab_pin.sym} 3120 -320 0 1 {name=l21 lab=vbn}
N 3120 -220 3120 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -250 0 0 {name=MESU L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -250 0 1 {name=bMESU lab=vss}
C {devices/lab_pin.sym} 3380 -250 0 0 {name=l22 lab=en_n}
N 3420 -280 3420 -320 {}
C {devices/lab_pin.sym} 3420 -320 0 1 {name=l23 lab=su}
N 3420 -220 3420 0 {}
T {MEGN, MEBN W 1: each sinks a mirror output (about 50 and 140 uA) as en falls, under 2 fF on vbn} 2800 -130 0 0 0.2 0.2 {}
T {MESU W 0.42: holds su against MSP's leakage only} 2800 -105 0 0 0.2 0.2 {}
N 2440 -520 2820 -520 {}
N 2440 0 3420 0 {}
