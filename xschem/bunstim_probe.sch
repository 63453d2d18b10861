v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDM}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=G}
C {ipin.sym} -200 120 0 0 {name=p4 lab=RANGE}
C {ipin.sym} -200 160 0 0 {name=p5 lab=CHEN}
C {ipin.sym} -200 200 0 0 {name=p6 lab=PRB}
C {iopin.sym} -200 240 0 0 {name=p7 lab=STIM}
T {RANGE} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRGP W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=RB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=RANGE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDM}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDM}
T {minimum inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRGN W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=RB}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=RANGE}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {COPY OF THE ARRAY GATE} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MUH[3:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=KP}
C {lab_pin.sym} -20 200 0 1 {name=l10 lab=G}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {the array's unit, so the copy tracks the reference. Four give 20 uA in the high range} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MUL[11:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=KL}
C {lab_pin.sym} 380 200 0 1 {name=l14 lab=G}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
T {join in the low range, where sixteen units at 1.25 uA give the same 20 uA} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MRS W=4 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=KP}
C {lab_pin.sym} 780 200 0 1 {name=l18 lab=RB}
C {lab_pin.sym} 820 230 0 0 {name=l19 lab=KL}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=VSS}
T {range switch, four times the DAC's for 15 uA} 840 240 0 0 0.2 0.2 {}
T {ENABLE} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MEP W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=KE}
C {lab_pin.sym} -20 400 0 1 {name=l22 lab=PRB}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=KP}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=VSS}
T {NMOS, since the copy's drain sits near 0.4 V at ss_cold. PRB and CHEN in series, so either one low opens the path} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MEC W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 380 400 0 1 {name=l26 lab=CHEN}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=KE}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=VSS}
T {matches MEP} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MUP W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 780 400 0 1 {name=l30 lab=PRB}
C {lab_pin.sym} 820 370 0 0 {name=l31 lab=VDDM}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=VDDM}
T {takes the mirror gate to VDDM while PRB is low} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MUC W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l33 lab=PG}
C {lab_pin.sym} 1180 400 0 1 {name=l34 lab=CHEN}
C {lab_pin.sym} 1220 370 0 0 {name=l35 lab=VDDM}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=VDDM}
T {and while the chain is off} 1240 440 0 0 0.2 0.2 {}
T {PMOS MIRROR} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPD[3:0] W=8 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=PG}
C {lab_pin.sym} -20 600 0 1 {name=l38 lab=PG}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=VDDM}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=VDDM}
T {the op-amp's bias unit. W/L of 4 leaves the copy's drain 0.42 V above VSS at ss_cold, and the mirror loses 0.2% of the probe charge while it turns on} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPO[3:0] W=8 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l41 lab=PX}
C {lab_pin.sym} 380 600 0 1 {name=l42 lab=PG}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=VDDM}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=VDDM}
T {1 to 1 with the diode. With the copy, 1.1% a sigma in ten samples at tt. About 6 MOhm, so 150 mV on STIM moves the current 0.12%} 440 640 0 0 0.2 0.2 {}
T {OUTPUT SWITCH} 0 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MSW W=6 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=STIM}
C {lab_pin.sym} -20 800 0 1 {name=l46 lab=PRB}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=PX}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=VSS}
T {5 V drain blocks VHV on STIM, gate driven at VDDM. One 6 um finger, clear of the pclm bin at 4 to 5 um. Drops 13 mV at 20 uA and leaks 92 pA from STIM at 5.5 V at ff_hot} 40 840 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 900 0 0 0.4 0.4 {}
T {MSW sits beside the difference network's STIM input switch and shares its wire, so STIM gains only the switch's own drain.} 0 940 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=CW_PG value=20f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 0 1030 0 0 {name=l50 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=CW_PX value=10f m=1}
C {lab_pin.sym} 400 970 0 0 {name=l51 lab=PX}
C {lab_pin.sym} 400 1030 0 0 {name=l52 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=CW_KP value=10f m=1}
C {lab_pin.sym} 800 970 0 0 {name=l53 lab=KP}
C {lab_pin.sym} 800 1030 0 0 {name=l54 lab=VSS}
