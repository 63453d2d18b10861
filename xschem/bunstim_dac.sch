v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VHV}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IREF}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RANGE}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ST0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ST1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ST2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=STOR}
C {ipin.sym} -400 360 0 0 {name=p10 lab=STPM}
C {iopin.sym} -400 400 0 0 {name=p11 lab=G}
C {iopin.sym} -400 440 0 0 {name=p12 lab=DREF}
C {iopin.sym} -400 480 0 0 {name=p13 lab=DRL}
C {iopin.sym} -400 520 0 0 {name=p14 lab=D0}
C {iopin.sym} -400 560 0 0 {name=p15 lab=D1}
C {iopin.sym} -400 600 0 0 {name=p16 lab=D2}
C {iopin.sym} -400 640 0 0 {name=p17 lab=DOR}
C {iopin.sym} -400 680 0 0 {name=p18 lab=DPM}
C {iopin.sym} -400 720 0 0 {name=p19 lab=CS}
C {iopin.sym} -400 760 0 0 {name=p20 lab=IBCAS}
C {iopin.sym} -400 800 0 0 {name=p21 lab=IBOP}
C {iopin.sym} -400 840 0 0 {name=p22 lab=IBCMP}
C {iopin.sym} -400 880 0 0 {name=p23 lab=VCG}
C {ipin.sym} -400 920 0 0 {name=p24 lab=BEN}
T {REFERENCE AND RANGE} -20 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRGP W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=RB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=RANGE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {range inverter, static} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRGN W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=RB}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=RANGE}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MJG W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=G}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {always on, joins the gate line to the diode node, no DC current} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MJREF W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=RY}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=DREF}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {always on, a third of MJRL so both reference groups drop the same} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MJRL W=6 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=RY}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=RB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=DRL}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {range switch, a few mV at 37.5 uA} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MRC W=16 L=0.5 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l137 lab=IREF}
C {lab_pin.sym} 1980 0 0 1 {name=l138 lab=VCG}
C {lab_pin.sym} 2020 30 0 0 {name=l139 lab=RX}
C {lab_pin.sym} 2020 0 0 0 {name=l140 lab=VSS}
T {replica of the shared cascode on its own gate, so the reference drains sit near CS as the outputs do. A quarter of the cascode's density, because at ff_hot CS lies above the gate line and a scaled copy would leave saturation.} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MRS W=14 L=0.5 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l141 lab=RX}
C {lab_pin.sym} 2380 0 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 2420 30 0 0 {name=l143 lab=RY}
C {lab_pin.sym} 2420 0 0 0 {name=l144 lab=VSS}
T {replica steering switch, always on from VDDA so the reference needs no VHV. Wide enough to drop what a 3 um switch on VHV dropped, so full scale stays where it was set.} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MCLA W=20 L=0.5 nf=4 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l145 lab=IREF}
C {lab_pin.sym} 2780 0 0 1 {name=l146 lab=IREF}
C {lab_pin.sym} 2820 30 0 0 {name=l147 lab=CLM}
C {lab_pin.sym} 2820 0 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MCLB W=20 L=0.5 nf=4 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l149 lab=CLM}
C {lab_pin.sym} 3180 0 0 1 {name=l150 lab=CLM}
C {lab_pin.sym} 3220 30 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=l152 lab=VSS}
T {IREF clamp that needs no supply. Two diodes hold the pin near 1.5 V at 50 uA, under the 1.8 V devices' rating, and stay deep in weak inversion at the pin's working level near 0.7 V.} 2840 40 0 0 0.2 0.2 {}
T {BIAS COPIES} -20 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCPA[2:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=KCAS,IBOP,IBCMP}
C {lab_pin.sym} -20 300 0 1 {name=l22 lab=G}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {one unit, 5 uA in the high range} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MCPB[8:0] W=4 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=LCAS,LCAS,LCAS,LOP,LOP,LOP,LCMP,LCMP,LCMP}
C {lab_pin.sym} 380 300 0 1 {name=l26 lab=G}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=VSS}
T {three more units a copy, so the low range also gives 5 uA} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MCPS[2:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=KCAS,IBOP,IBCMP}
C {lab_pin.sym} 780 300 0 1 {name=l30 lab=RB}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=LCAS,LOP,LCMP}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=VSS}
T {range switch, 3.75 uA} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MCPC W=2 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=IBCAS}
C {lab_pin.sym} 1180 300 0 1 {name=l34 lab=BEN}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=KCAS}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=VSS}
T {5 V cascode, IBCAS sits near VHV - 1.5 V. Its gate is the bias enable, which cuts both 5 uA branches of the cascode-gate stack between trains.} 1240 340 0 0 0.2 0.2 {}
T {STEERING REPLICA OF THE TOP SWITCH PATH} -20 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MRIP[4:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=RTB[4:0]}
C {lab_pin.sym} -20 600 0 1 {name=l38 lab=STPM,STOR,ST2,ST1,ST0}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=VDDA}
T {same input path and shifter as the H-bridge top path, so the delays track} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MRIN[4:0] W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=RTB[4:0]}
C {lab_pin.sym} 380 600 0 1 {name=l42 lab=STPM,STOR,ST2,ST1,ST0}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MRNP1[4:0] W=4 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l45 lab=RN1[4:0]}
C {lab_pin.sym} 780 600 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 820 570 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=VDDA}
T {interlock NOR copy, unused inputs grounded} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MRNP2[4:0] W=4 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l49 lab=RN2[4:0]}
C {lab_pin.sym} 1180 600 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=RN1[4:0]}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MRNP3[4:0] W=4 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l53 lab=RTA[4:0]}
C {lab_pin.sym} 1580 600 0 1 {name=l54 lab=RTB[4:0]}
C {lab_pin.sym} 1620 570 0 0 {name=l55 lab=RN2[4:0]}
C {lab_pin.sym} 1620 600 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MRNN1[4:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l57 lab=RTA[4:0]}
C {lab_pin.sym} 1980 600 0 1 {name=l58 lab=RTB[4:0]}
C {lab_pin.sym} 2020 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MRNN2[9:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l61 lab=RTA[4:0],RTA[4:0]}
C {lab_pin.sym} 2380 600 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2420 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l64 lab=VSS}
T {the two idle NOR pull-downs, load only} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MRAP[4:0] W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l65 lab=RTAB[4:0]}
C {lab_pin.sym} -20 800 0 1 {name=l66 lab=RTA[4:0]}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MRAN[4:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l69 lab=RTAB[4:0]}
C {lab_pin.sym} 380 800 0 1 {name=l70 lab=RTA[4:0]}
C {lab_pin.sym} 420 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MRLN1[4:0] W=6 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l73 lab=RLB[4:0]}
C {lab_pin.sym} 780 800 0 1 {name=l74 lab=RTA[4:0]}
C {lab_pin.sym} 820 830 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=VSS}
T {level shifter copy} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MRLN2[4:0] W=6 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l77 lab=RL[4:0]}
C {lab_pin.sym} 1180 800 0 1 {name=l78 lab=RTAB[4:0]}
C {lab_pin.sym} 1220 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=MRLP1[4:0] W=1.5 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l81 lab=RLB[4:0]}
C {lab_pin.sym} 1580 800 0 1 {name=l82 lab=RL[4:0]}
C {lab_pin.sym} 1620 770 0 0 {name=l83 lab=VHV}
C {lab_pin.sym} 1620 800 0 0 {name=l84 lab=VHV}
T {slightly wider than its twin, helps the keeper at power-up} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 800 0 0 {name=MRLP2[4:0] W=1 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l85 lab=RL[4:0]}
C {lab_pin.sym} 1980 800 0 1 {name=l86 lab=RLB[4:0]}
C {lab_pin.sym} 2020 770 0 0 {name=l87 lab=VHV}
C {lab_pin.sym} 2020 800 0 0 {name=l88 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 800 0 0 {name=MRDP[4:0] W=8 L=0.5 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l89 lab=RGD[4:0]}
C {lab_pin.sym} 2380 800 0 1 {name=l90 lab=RL[4:0]}
C {lab_pin.sym} 2420 770 0 0 {name=l91 lab=VHV}
C {lab_pin.sym} 2420 800 0 0 {name=l92 lab=VHV}
T {faster than the top gate driver, so the current leads} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 800 0 0 {name=MRDN[4:0] W=4 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l93 lab=RGD[4:0]}
C {lab_pin.sym} 2780 800 0 1 {name=l94 lab=RL[4:0]}
C {lab_pin.sym} 2820 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2820 800 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 800 0 0 {name=MRK[4:0] W=0.42 L=20 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l133 lab=RL[4:0]}
C {lab_pin.sym} 3180 800 0 1 {name=l134 lab=VHV}
C {lab_pin.sym} 3220 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3220 800 0 0 {name=l136 lab=VSS}
T {keeper: RL low without VDDA, so steering powers up open} 3240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MRDUM[4:0] W=100 L=0.5 nf=10 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l97 lab=VHV}
C {lab_pin.sym} -20 1000 0 1 {name=l98 lab=RGD[4:0]}
C {lab_pin.sym} 20 970 0 0 {name=l99 lab=VHV}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=VHV}
T {top switch gate as a dummy load} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MRSP[4:0] W=4 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l101 lab=SG[4:0]}
C {lab_pin.sym} 380 1000 0 1 {name=l102 lab=RGD[4:0]}
C {lab_pin.sym} 420 970 0 0 {name=l103 lab=VHV}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=VHV}
T {restores the polarity for the steering gates} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=MRSN[4:0] W=1 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l105 lab=SG[4:0]}
C {lab_pin.sym} 780 1000 0 1 {name=l106 lab=RGD[4:0]}
C {lab_pin.sym} 820 1030 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l108 lab=VSS}
T {STEERING SWITCHES} -20 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MSW2 W=32 L=0.5 nf=4 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l109 lab=D2}
C {lab_pin.sym} -20 1300 0 1 {name=l110 lab=SG[2]}
C {lab_pin.sym} 20 1330 0 0 {name=l111 lab=CS}
C {lab_pin.sym} 20 1300 0 0 {name=l112 lab=VSS}
T {width follows the group current, so every cell sees the same drop} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1300 0 0 {name=MSW1 W=16 L=0.5 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l113 lab=D1}
C {lab_pin.sym} 380 1300 0 1 {name=l114 lab=SG[1]}
C {lab_pin.sym} 420 1330 0 0 {name=l115 lab=CS}
C {lab_pin.sym} 420 1300 0 0 {name=l116 lab=VSS}
T {half of MSW2} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1300 0 0 {name=MSW0 W=8 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l117 lab=D0}
C {lab_pin.sym} 780 1300 0 1 {name=l118 lab=SG[0]}
C {lab_pin.sym} 820 1330 0 0 {name=l119 lab=CS}
C {lab_pin.sym} 820 1300 0 0 {name=l120 lab=VSS}
T {quarter of MSW2} 840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1300 0 0 {name=MSWOR W=3 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l121 lab=DOR}
C {lab_pin.sym} 1180 1300 0 1 {name=l122 lab=SG[3]}
C {lab_pin.sym} 1220 1330 0 0 {name=l123 lab=CS}
C {lab_pin.sym} 1220 1300 0 0 {name=l124 lab=VSS}
T {15 cells} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1300 0 0 {name=MSWPM W=3.2 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l125 lab=DPM}
C {lab_pin.sym} 1580 1300 0 1 {name=l126 lab=SG[4]}
C {lab_pin.sym} 1620 1330 0 0 {name=l127 lab=CS}
C {lab_pin.sym} 1620 1300 0 0 {name=l128 lab=VSS}
T {16 cells} 1640 1340 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1480 0 0 0.4 0.4 {}
C {capa.sym} 0 1600 0 0 {name=CW_CS value=0.3p m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l129 lab=CS}
C {lab_pin.sym} 0 1630 0 0 {name=l130 lab=VSS}
