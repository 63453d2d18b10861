v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDM}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 120 0 0 {name=p4 lab=T1}
C {ipin.sym} -200 160 0 0 {name=p5 lab=T2}
C {ipin.sym} -200 200 0 0 {name=p6 lab=T3}
C {ipin.sym} -200 240 0 0 {name=p7 lab=T4}
C {ipin.sym} -200 280 0 0 {name=p8 lab=T5}
C {ipin.sym} -200 320 0 0 {name=p9 lab=T6}
C {ipin.sym} -200 360 0 0 {name=p10 lab=T7}
C {opin.sym} -200 400 0 0 {name=p11 lab=TAP}
C {opin.sym} -200 440 0 0 {name=p12 lab=MID}
T {ENABLE} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENB_P W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDM}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDM}
T {minimum inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MENB_N W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {minimum inverter} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MEN_P W=24 L=0.15 nf=4 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=N[18]}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDDM}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDDM}
T {near the bottom switch in resistance, so that the string centre stays within 0.3 mV of VDDM/2} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MEN_N W=8 L=0.15 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=N[0]}
C {lab_pin.sym} 1580 0 0 1 {name=l14 lab=EN}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=VSS}
T {about 50 Ohm, a 0.5 mV drop at 10 uA} 1640 40 0 0 0.2 0.2 {}
T {STRING} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=RS[17:10] L=20.1 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=N[18:11]}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=N[17:10]}
C {lab_pin.sym} -20 300 0 1 {name=l19 lab=VSS}
T {10 kOhm units, 180 kOhm in all for 10 uA} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 300 0 0 {name=RCENTRE L=19.16 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l38 lab=N[10]}
C {lab_pin.sym} 400 330 0 0 {name=l39 lab=MID}
C {lab_pin.sym} 380 300 0 1 {name=l40 lab=VSS}
T {shortened by the resistance of RSHIFT, so the string total and the tap spacing stay as before} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 0 0 {name=RSHIFT[1:0] L=0.935 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l41 lab=MID}
C {lab_pin.sym} 800 330 0 0 {name=l42 lab=N[9]}
C {lab_pin.sym} 780 300 0 1 {name=l43 lab=VSS}
T {MID sits about 460 Ohm (4.5 mV) above the T4 tap, which moves every threshold up by 1.2 mV, close to what the chain's draw through STIM adds to a 1 kOhm + 10 nF electrode's reading. It centres the thresholds at the nominal load only. Two in parallel, since one at the shortest length is already 770 Ohm, mostly contact} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 300 0 0 {name=RS[8:0] L=20.1 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l44 lab=N[9:1]}
C {lab_pin.sym} 1200 330 0 0 {name=l45 lab=N[8:0]}
C {lab_pin.sym} 1180 300 0 1 {name=l46 lab=VSS}
T {TAP SELECT} 0 500 0 0 0.4 0.4 {}
T {T1 takes the top tap (threshold -75 mV) because the subtractor inverts} 0 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MS_N[7:1] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l20 lab=TAP}
C {lab_pin.sym} -20 700 0 1 {name=l21 lab=T7,T6,T5,T4,T3,T2,T1}
C {lab_pin.sym} 20 730 0 0 {name=l22 lab=N[6:12]}
C {lab_pin.sym} 20 700 0 0 {name=l23 lab=VSS}
T {minimum size, carries the lower taps} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MS_P[7:1] W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l24 lab=TAP}
C {lab_pin.sym} 780 700 0 1 {name=l25 lab=TB[7:1]}
C {lab_pin.sym} 820 670 0 0 {name=l26 lab=N[6:12]}
C {lab_pin.sym} 820 700 0 0 {name=l27 lab=VDDM}
T {twice the NMOS width, carries the upper taps} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MI_P[7:1] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l28 lab=TB[7:1]}
C {lab_pin.sym} -20 1000 0 1 {name=l29 lab=T7,T6,T5,T4,T3,T2,T1}
C {lab_pin.sym} 20 970 0 0 {name=l30 lab=VDDM}
C {lab_pin.sym} 20 1000 0 0 {name=l31 lab=VDDM}
T {select inverter, drives one gate} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MI_N[7:1] W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l32 lab=TB[7:1]}
C {lab_pin.sym} 780 1000 0 1 {name=l33 lab=T7,T6,T5,T4,T3,T2,T1}
C {lab_pin.sym} 820 1030 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l35 lab=VSS}
T {select inverter, drives one gate} 840 1040 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 1200 0 0 0.4 0.4 {}
C {capa.sym} 0 1300 0 0 {name=CW_TAP value=20f m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l36 lab=TAP}
C {lab_pin.sym} 0 1330 0 0 {name=l37 lab=VSS}
T {seven switch drains and the route to the comparator} 40 1340 0 0 0.2 0.2 {}
