v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDM}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -200 240 0 0 {name=p7 lab=EN}
T {ENABLE} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENB_P W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDM}
T {minimum inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MENB_N W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSW W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS, since PB sits too low for a PMOS switch. Opening it lets the DAC's sink pull IB low, so nothing is drawn when off} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDDM}
T {turns every PMOS source off} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MOFF W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {keeps the output stage off} 1640 40 0 0 0.2 0.2 {}
T {BIAS} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB[1:0] W=8 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 200 0 1 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=VDDM}
T {two units take IB, and W/L of 4 leaves the tail 0.5 V of headroom at ss_cold} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MT[1:0] W=8 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 200 0 1 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 170 0 0 {name=l27 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 420 200 0 0 {name=l28 sig_type=std_logic lab=VDDM}
T {tail 5 uA} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP2[1:0] W=8 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 200 0 1 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 170 0 0 {name=l31 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 820 200 0 0 {name=l32 sig_type=std_logic lab=VDDM}
T {second stage 5 uA} 840 240 0 0 0.2 0.2 {}
T {INPUT PAIR AND MIRROR} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M1 W=192 L=2 nf=16 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 400 0 1 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 370 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=TAIL}
T {384 um2 for offset, the most whose gate charge still lets INP settle in 2.2 us. Well tied to the source for headroom at 0.18 V} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M2 W=192 L=2 nf=16 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l37 sig_type=std_logic lab=D2}
C {lab_pin.sym} 380 400 0 1 {name=l38 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 370 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 400 0 0 {name=l40 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN1 W=6 L=12 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 780 400 0 1 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {long and strongly inverted, so its gm and offset share stay small} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN2 W=6 L=12 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1180 400 0 1 {name=l46 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 430 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {SECOND STAGE AND COMPENSATION} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MO[1:0] W=6 L=12 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 600 0 1 {name=l50 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {two mirror units at twice the current, so D2 sits near D1 and the systematic offset stays small} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l53 sig_type=std_logic lab=D2}
C {lab_pin.sym} 400 630 0 0 {name=l54 sig_type=std_logic lab=CZ}
T {1.8 pF sets GBW near 4 MHz, bottom plate on the low-impedance side} 420 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 600 0 0 {name=RZ L=120 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l55 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 800 630 0 0 {name=l56 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 600 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {about 60 kOhm, so the left half-plane zero keeps 65 degrees in the store state at ff_hot, where 40 kOhm left 60} 820 640 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 700 0 0 0.4 0.4 {}
C {capa.sym} 0 800 0 0 {name=CW_D2 value=10f m=1}
C {lab_pin.sym} 0 770 0 0 {name=l58 sig_type=std_logic lab=D2}
C {lab_pin.sym} 0 830 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {capa.sym} 400 800 0 0 {name=CW_TAIL value=20f m=1}
C {lab_pin.sym} 400 770 0 0 {name=l60 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 830 0 0 {name=l61 sig_type=std_logic lab=VSS}
