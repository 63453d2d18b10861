v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p2 lab=G}
C {iopin.sym} -400 80 0 0 {name=p3 lab=DREF}
C {iopin.sym} -400 120 0 0 {name=p4 lab=DRL}
C {iopin.sym} -400 160 0 0 {name=p5 lab=D0}
C {iopin.sym} -400 200 0 0 {name=p6 lab=D1}
C {iopin.sym} -400 240 0 0 {name=p7 lab=D2}
C {iopin.sym} -400 280 0 0 {name=p8 lab=DOR}
C {iopin.sym} -400 320 0 0 {name=p9 lab=DPM}
T {REFERENCE} -20 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF[9:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=DREF}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {8 um2 a unit for 1% on ten cells, Vdsat near 0.15 V at 5 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRL[29:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=DRL}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=G}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {unit cell, joins the reference for 40 in the low range} 440 40 0 0 0.2 0.2 {}
T {BIT GROUPS} -20 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB0[39:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=D0}
C {lab_pin.sym} -20 300 0 1 {name=l10 lab=G}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
T {unit cell, 200 uA high range} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MB1[79:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l13 lab=D1}
C {lab_pin.sym} 380 300 0 1 {name=l14 lab=G}
C {lab_pin.sym} 420 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=VSS}
T {unit cell, 400 uA high range} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MB2[159:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l17 lab=D2}
C {lab_pin.sym} 780 300 0 1 {name=l18 lab=G}
C {lab_pin.sym} 820 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l20 lab=VSS}
T {unit cell, 800 uA high range} 840 340 0 0 0.2 0.2 {}
T {ADJUSTMENT SOURCES} -20 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MOR[14:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=DOR}
C {lab_pin.sym} -20 600 0 1 {name=l22 lab=G}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=VSS}
T {unit cell, 75 uA offset regulation} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MPM[15:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l25 lab=DPM}
C {lab_pin.sym} 380 600 0 1 {name=l26 lab=G}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l28 lab=VSS}
T {unit cell, 80 uA pulse modulation} 440 640 0 0 0.2 0.2 {}
T {DUMMY RING} -20 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MDUM[89:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -20 900 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 20 930 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l32 lab=VSS}
T {80 in the ring around the 19 by 19 core, 10 spare core places, all tied off} 40 940 0 0 0.2 0.2 {}
