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
C {ipin.sym} -200 140 0 0 {name=p9 lab=MID}
C {ipin.sym} -200 160 0 0 {name=p5 lab=CLK}
C {ipin.sym} -200 200 0 0 {name=p6 lab=EN}
C {ipin.sym} -200 220 0 0 {name=p10 lab=MEAS}
C {iopin.sym} -200 240 0 0 {name=p7 lab=IB}
C {opin.sym} -200 280 0 0 {name=p8 lab=OUT}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MEN_IB W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=BP}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {NMOS because the pin sits near 0.9 V. Opens the pin when off, so the DAC sink pulls IB to VSS and draws nothing.} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MOFF_BP W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l13 lab=BP}
C {lab_pin.sym} 1580 0 0 1 {name=l14 lab=EN}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=VDDM}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=VDDM}
T {holds the PMOS bias line at VDDM when off} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MOFF_NB W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 1980 0 0 1 {name=l18 lab=ENB}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
T {holds the tail off} 2040 40 0 0 0.2 0.2 {}
T {BIAS} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MBD[3:0] W=2 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=BP}
C {lab_pin.sym} -20 300 0 1 {name=l22 lab=BP}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=VDDM}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VDDM}
T {four units take the 5 uA from IB} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MBM W=2 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 380 300 0 1 {name=l26 lab=BP}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=VDDM}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=VDDM}
T {one unit, 1.25 uA to the NMOS diode} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNB W=2 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 780 300 0 1 {name=l30 lab=NB}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=VSS}
T {diode, one tail unit} 840 340 0 0 0.2 0.2 {}
T {PREAMPLIFIER} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT[1:0] W=2 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} -20 600 0 1 {name=l34 lab=NB}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=VSS}
T {two units, 2.5 uA tail, stays saturated under the 0.55 V lowest tap} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M1 W=32 L=2 nf=4 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=PA}
C {lab_pin.sym} 380 600 0 1 {name=l38 lab=XP}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=VSS}
T {LVT in weak inversion for the 0.55 V lowest tap. 64 um2, because its offset is the largest term that the offset store leaves} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M2 W=32 L=2 nf=4 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 780 600 0 1 {name=l42 lab=XN}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=VSS}
T {matched to M1} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 600 0 0 {name=RLA L=520 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l45 lab=VDDM}
C {lab_pin.sym} 1200 630 0 0 {name=l46 lab=PA}
C {lab_pin.sym} 1180 600 0 1 {name=l47 lab=VSS}
T {240 kOhm load, gain about 8 with 0.3 V drop so that the pair stays saturated at a 1.2 V input} 1220 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 600 0 0 {name=RLB L=520 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l48 lab=VDDM}
C {lab_pin.sym} 1600 630 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 1580 600 0 1 {name=l50 lab=VSS}
T {matched to RLA} 1620 640 0 0 0.2 0.2 {}
T {STRONGARM LATCH} 0 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MCT W=0.5 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=SRC}
C {lab_pin.sym} -20 900 0 1 {name=l52 lab=CLK}
C {lab_pin.sym} 20 930 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l54 lab=VSS}
T {long clocked tail, so that the latch regenerates over a few ns rather than slamming both sides down} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MA W=4 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l55 lab=XA}
C {lab_pin.sym} 380 900 0 1 {name=l56 lab=PA}
C {lab_pin.sym} 420 930 0 0 {name=l57 lab=SRC}
C {lab_pin.sym} 420 900 0 0 {name=l58 lab=VSS}
T {2 um2, its offset divided by the preamplifier gain} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MB W=4 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l59 lab=XB}
C {lab_pin.sym} 780 900 0 1 {name=l60 lab=PB}
C {lab_pin.sym} 820 930 0 0 {name=l61 lab=SRC}
C {lab_pin.sym} 820 900 0 0 {name=l62 lab=VSS}
T {matched to MA} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNA W=1 L=0.3 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l63 lab=LA}
C {lab_pin.sym} 1180 900 0 1 {name=l64 lab=LB}
C {lab_pin.sym} 1220 930 0 0 {name=l65 lab=XA}
C {lab_pin.sym} 1220 900 0 0 {name=l66 lab=VSS}
T {cross-coupled pair, longer than minimum for matching} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNB_X W=1 L=0.3 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l67 lab=LB}
C {lab_pin.sym} 1580 900 0 1 {name=l68 lab=LA}
C {lab_pin.sym} 1620 930 0 0 {name=l69 lab=XB}
C {lab_pin.sym} 1620 900 0 0 {name=l70 lab=VSS}
T {matched to MNA} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MPA W=1 L=0.3 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l71 lab=LA}
C {lab_pin.sym} 1980 900 0 1 {name=l72 lab=LB}
C {lab_pin.sym} 2020 870 0 0 {name=l73 lab=VDDM}
C {lab_pin.sym} 2020 900 0 0 {name=l74 lab=VDDM}
T {cross-coupled pair, longer than minimum for matching} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPB W=1 L=0.3 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l75 lab=LB}
C {lab_pin.sym} 2380 900 0 1 {name=l76 lab=LA}
C {lab_pin.sym} 2420 870 0 0 {name=l77 lab=VDDM}
C {lab_pin.sym} 2420 900 0 0 {name=l78 lab=VDDM}
T {matched to MPA} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MRA W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=LA}
C {lab_pin.sym} -20 1100 0 1 {name=l80 lab=CLK}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=VDDM}
C {lab_pin.sym} 20 1100 0 0 {name=l82 lab=VDDM}
T {precharge, 250 ns to reset} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MRB W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1130 0 0 {name=l83 lab=LB}
C {lab_pin.sym} 380 1100 0 1 {name=l84 lab=CLK}
C {lab_pin.sym} 420 1070 0 0 {name=l85 lab=VDDM}
C {lab_pin.sym} 420 1100 0 0 {name=l86 lab=VDDM}
T {precharge} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MRXA W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1130 0 0 {name=l87 lab=XA}
C {lab_pin.sym} 780 1100 0 1 {name=l88 lab=CLK}
C {lab_pin.sym} 820 1070 0 0 {name=l89 lab=VDDM}
C {lab_pin.sym} 820 1100 0 0 {name=l90 lab=VDDM}
T {precharge, clears the last decision from XA} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MRXB W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 0 {name=l91 lab=XB}
C {lab_pin.sym} 1180 1100 0 1 {name=l92 lab=CLK}
C {lab_pin.sym} 1220 1070 0 0 {name=l93 lab=VDDM}
C {lab_pin.sym} 1220 1100 0 0 {name=l94 lab=VDDM}
T {precharge} 1240 1140 0 0 0.2 0.2 {}
T {SR LATCH} 0 1300 0 0 0.4 0.4 {}
T {LB falls when INP is above INN and sets Q. Both inputs stay high in precharge, so the state is held between strobes.} 0 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MQP1 W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l95 lab=Q}
C {lab_pin.sym} -20 1500 0 1 {name=l96 lab=LB}
C {lab_pin.sym} 20 1470 0 0 {name=l97 lab=VDDM}
C {lab_pin.sym} 20 1500 0 0 {name=l98 lab=VDDM}
T {NAND gate, minimum size} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MQP2 W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l99 lab=Q}
C {lab_pin.sym} 380 1500 0 1 {name=l100 lab=QB}
C {lab_pin.sym} 420 1470 0 0 {name=l101 lab=VDDM}
C {lab_pin.sym} 420 1500 0 0 {name=l102 lab=VDDM}
T {NAND gate, minimum size} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MQN1 W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 780 1500 0 1 {name=l104 lab=LB}
C {lab_pin.sym} 820 1530 0 0 {name=l105 lab=QS}
C {lab_pin.sym} 820 1500 0 0 {name=l106 lab=VSS}
T {NAND gate, minimum size} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MQN2 W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l107 lab=QS}
C {lab_pin.sym} 1180 1500 0 1 {name=l108 lab=QB}
C {lab_pin.sym} 1220 1530 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l110 lab=VSS}
T {NAND gate, minimum size} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MQBP1 W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l111 lab=QB}
C {lab_pin.sym} -20 1700 0 1 {name=l112 lab=LA}
C {lab_pin.sym} 20 1670 0 0 {name=l113 lab=VDDM}
C {lab_pin.sym} 20 1700 0 0 {name=l114 lab=VDDM}
T {NAND gate, minimum size} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MQBP2 W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1730 0 0 {name=l115 lab=QB}
C {lab_pin.sym} 380 1700 0 1 {name=l116 lab=Q}
C {lab_pin.sym} 420 1670 0 0 {name=l117 lab=VDDM}
C {lab_pin.sym} 420 1700 0 0 {name=l118 lab=VDDM}
T {NAND gate, minimum size} 440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MQBN1 W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l119 lab=QB}
C {lab_pin.sym} 780 1700 0 1 {name=l120 lab=LA}
C {lab_pin.sym} 820 1730 0 0 {name=l121 lab=QBS}
C {lab_pin.sym} 820 1700 0 0 {name=l122 lab=VSS}
T {NAND gate, minimum size} 840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MQBN2 W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l123 lab=QBS}
C {lab_pin.sym} 1180 1700 0 1 {name=l124 lab=Q}
C {lab_pin.sym} 1220 1730 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1220 1700 0 0 {name=l126 lab=VSS}
T {NAND gate, minimum size} 1240 1740 0 0 0.2 0.2 {}
T {OUTPUT} 0 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MOP W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l127 lab=OUT}
C {lab_pin.sym} -20 2000 0 1 {name=l128 lab=QB}
C {lab_pin.sym} 20 1970 0 0 {name=l129 lab=VDDM}
C {lab_pin.sym} 20 2000 0 0 {name=l130 lab=VDDM}
T {buffer to the sequencer input} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MON W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l131 lab=OUT}
C {lab_pin.sym} 380 2000 0 1 {name=l132 lab=QB}
C {lab_pin.sym} 420 2030 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 420 2000 0 0 {name=l134 lab=VSS}
T {buffer to the sequencer input} 440 2040 0 0 0.2 0.2 {}
T {OFFSET STORE} 0 2500 0 0 0.4 0.4 {}
T {With CHEN high and MEAS low the subtractor inputs are held at VSS, so SUB carries the chain's own offset. Both coupling capacitors are referred to the string centre then and float once MEAS rises, so each threshold is set by tap minus centre alone.} 0 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MSTP1 W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l200 lab=NST}
C {lab_pin.sym} -20 2700 0 1 {name=l201 lab=MEAS}
C {lab_pin.sym} 20 2670 0 0 {name=l202 lab=VDDM}
C {lab_pin.sym} 20 2700 0 0 {name=l203 lab=VDDM}
T {NOR of MEAS and not EN, series pair twice the width} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=MSTP2 W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2730 0 0 {name=l204 lab=STORE}
C {lab_pin.sym} 380 2700 0 1 {name=l205 lab=ENB}
C {lab_pin.sym} 420 2670 0 0 {name=l206 lab=NST}
C {lab_pin.sym} 420 2700 0 0 {name=l207 lab=VDDM}
T {NOR gate} 440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=MSTN1 W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l208 lab=STORE}
C {lab_pin.sym} 780 2700 0 1 {name=l209 lab=MEAS}
C {lab_pin.sym} 820 2730 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 820 2700 0 0 {name=l211 lab=VSS}
T {one gate from MEAS, so the store opens before the diffnet's delayed input switches close} 840 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MSTN2 W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l212 lab=STORE}
C {lab_pin.sym} 1180 2700 0 1 {name=l213 lab=ENB}
C {lab_pin.sym} 1220 2730 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1220 2700 0 0 {name=l215 lab=VSS}
T {NOR gate} 1240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=MZP W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l216 lab=XP}
C {lab_pin.sym} -20 3000 0 1 {name=l217 lab=STORE}
C {lab_pin.sym} 20 3030 0 0 {name=l218 lab=MID}
C {lab_pin.sym} 20 3000 0 0 {name=l219 lab=VSS}
T {LVT for overdrive at the 0.86 V centre at ss_cold. Matched to MZN, so their charge injection is common mode} 40 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3000 0 0 {name=MZN W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l220 lab=XN}
C {lab_pin.sym} 380 3000 0 1 {name=l221 lab=STORE}
C {lab_pin.sym} 420 3030 0 0 {name=l222 lab=MID}
C {lab_pin.sym} 420 3000 0 0 {name=l223 lab=VSS}
T {matched to MZP} 440 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3000 0 0 {name=MZT W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l224 lab=INP}
C {lab_pin.sym} 780 3000 0 1 {name=l225 lab=STORE}
C {lab_pin.sym} 820 3030 0 0 {name=l226 lab=MID}
C {lab_pin.sym} 820 3000 0 0 {name=l227 lab=VSS}
T {holds TAP at the centre while no tap is selected} 840 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3300 0 0 {name=CSP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l228 lab=XP}
C {lab_pin.sym} 0 3330 0 0 {name=l229 lab=INP}
T {1 pF, several times the preamplifier input. CSN forms the same attenuation on the other side, so it does not move the thresholds} 20 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3300 0 0 {name=CSN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3270 0 0 {name=l230 lab=XN}
C {lab_pin.sym} 400 3330 0 0 {name=l231 lab=INN}
T {matches CSP. Bottom plate on the driven side} 420 3340 0 0 0.2 0.2 {}
