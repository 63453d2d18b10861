v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VHV}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=STIM}
C {iopin.sym} -400 160 0 0 {name=p5 lab=RET}
C {iopin.sym} -400 200 0 0 {name=p6 lab=CS}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IBCAS}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TOPS}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TOPR}
C {ipin.sym} -400 360 0 0 {name=p10 lab=BOTS}
C {ipin.sym} -400 400 0 0 {name=p11 lab=BOTR}
C {ipin.sym} -400 440 0 0 {name=p12 lab=SHS}
C {ipin.sym} -400 480 0 0 {name=p13 lab=SHR}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VCG}
C {ipin.sym} -400 560 0 0 {name=p15 lab=BEN}
T {SHARED CASCODE} -20 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MCAS W=120 L=0.5 nf=12 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=SNK}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=VCG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {wide for about 0.3 V overdrive at 1.4 mA, inside its 0.45 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPB1 W=2 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=IBCAS}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=IBCAS}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VHV}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VHV}
T {takes the 5 uA copy, long for matching} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPB2 W=2 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=VCG}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=IBCAS}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VHV}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VHV}
T {5 uA into the gate stack from VHV} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNB W=0.5 L=2 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VCG}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=VCG}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=NBS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {narrow and long, so its extra overdrive sets CS near 0.35 V} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CCG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=VCG}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
T {about 2 pF, holds the gate when SNK jumps} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l200 lab=NBS}
C {lab_pin.sym} 1980 0 0 1 {name=l201 lab=BEN}
C {lab_pin.sym} 2020 30 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l203 lab=VSS}
T {opens the stack between trains, a few mV at 5 uA} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MCU1 W=1 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l204 lab=VCG}
C {lab_pin.sym} 2380 0 0 1 {name=l205 lab=BEN}
C {lab_pin.sym} 2420 -30 0 0 {name=l206 lab=VDDA}
C {lab_pin.sym} 2420 0 0 0 {name=l207 lab=VDDA}
T {holds VCG at VDDA between trains with no current, so the reference replica stays on. Off with its gate at the VDDD level.} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MCU2 W=2 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l208 lab=VCG}
C {lab_pin.sym} 2780 0 0 1 {name=l209 lab=IBCAS}
C {lab_pin.sym} 2820 -30 0 0 {name=l210 lab=VDDA}
C {lab_pin.sym} 2820 0 0 0 {name=l211 lab=VDDA}
T {holds VCG from VDDA while VHV is missing, when the DAC pulls IBCAS to VSS. Off by 1.3 V or more with VHV at 4.5 V.} 2840 40 0 0 0.2 0.2 {}
T {SWITCHES} -20 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MT[1:0] W=100 L=0.5 nf=10 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=STIM,RET}
C {lab_pin.sym} -20 300 0 1 {name=l20 lab=GT[1:0]}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=VHV}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=VHV}
T {top switch, under 0.2 V at 1.4 mA} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MB[1:0] W=60 L=0.5 nf=6 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=STIM,RET}
C {lab_pin.sym} 380 300 0 1 {name=l24 lab=GB[1:0]}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=SNK}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=VSS}
T {bottom switch, under 0.2 V with its source near 1.2 V} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MS[1:0] W=80 L=0.5 nf=8 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=STIM,RET}
C {lab_pin.sym} 780 300 0 1 {name=l28 lab=GS[1:0]}
C {lab_pin.sym} 820 330 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l30 lab=VSS}
T {short switch on a 1.8 V gate, under 100 ohm for a 10 to 12 us discharge} 840 340 0 0 0.2 0.2 {}
T {SHORT DRIVERS} -20 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MSIP[1:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=SB[1:0]}
C {lab_pin.sym} -20 600 0 1 {name=l32 lab=SHS,SHR}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=l34 lab=VDDA}
T {input stage, light load on the bench buffer} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MSIN[1:0] W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l35 lab=SB[1:0]}
C {lab_pin.sym} 380 600 0 1 {name=l36 lab=SHS,SHR}
C {lab_pin.sym} 420 630 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MSDP[1:0] W=8 L=0.15 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l39 lab=GS[1:0]}
C {lab_pin.sym} 780 600 0 1 {name=l40 lab=SB[1:0]}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 820 600 0 0 {name=l42 lab=VDDA}
T {drives the short gate in a few ns} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSDN[1:0] W=4 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l43 lab=GS[1:0]}
C {lab_pin.sym} 1180 600 0 1 {name=l44 lab=SB[1:0]}
C {lab_pin.sym} 1220 630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l46 lab=VSS}
T {TOP SWITCH PATH WITH INTERLOCK} -20 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MTIP[1:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l47 lab=TB[1:0]}
C {lab_pin.sym} -20 900 0 1 {name=l48 lab=TOPS,TOPR}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 20 900 0 0 {name=l50 lab=VDDA}
T {input stage, the steering replica repeats this path} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MTIN[1:0] W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l51 lab=TB[1:0]}
C {lab_pin.sym} 380 900 0 1 {name=l52 lab=TOPS,TOPR}
C {lab_pin.sym} 420 930 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MNP1[1:0] W=4 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l55 lab=TN1[1:0]}
C {lab_pin.sym} 780 900 0 1 {name=l56 lab=SHS}
C {lab_pin.sym} 820 870 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 820 900 0 0 {name=l58 lab=VDDA}
T {NOR of TB, SHS and SHR: a short control holds the top switch off} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MNP2[1:0] W=4 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l59 lab=TN2[1:0]}
C {lab_pin.sym} 1180 900 0 1 {name=l60 lab=SHR}
C {lab_pin.sym} 1220 870 0 0 {name=l61 lab=TN1[1:0]}
C {lab_pin.sym} 1220 900 0 0 {name=l62 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MNP3[1:0] W=4 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l63 lab=TA[1:0]}
C {lab_pin.sym} 1580 900 0 1 {name=l64 lab=TB[1:0]}
C {lab_pin.sym} 1620 870 0 0 {name=l65 lab=TN2[1:0]}
C {lab_pin.sym} 1620 900 0 0 {name=l66 lab=VDDA}
T {the timed input sits next to the output} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNN1[1:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l67 lab=TA[1:0]}
C {lab_pin.sym} 1980 900 0 1 {name=l68 lab=TB[1:0]}
C {lab_pin.sym} 2020 930 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MNN2[1:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l71 lab=TA[1:0]}
C {lab_pin.sym} 2380 900 0 1 {name=l72 lab=SHS}
C {lab_pin.sym} 2420 930 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2420 900 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MNN3[1:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l75 lab=TA[1:0]}
C {lab_pin.sym} 2780 900 0 1 {name=l76 lab=SHR}
C {lab_pin.sym} 2820 930 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MTAP[1:0] W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=TAB[1:0]}
C {lab_pin.sym} -20 1100 0 1 {name=l80 lab=TA[1:0]}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 20 1100 0 0 {name=l82 lab=VDDA}
T {complement for the shifter} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MTAN[1:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l83 lab=TAB[1:0]}
C {lab_pin.sym} 380 1100 0 1 {name=l84 lab=TA[1:0]}
C {lab_pin.sym} 420 1130 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1100 0 0 {name=MTLN1[1:0] W=6 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l87 lab=TLB[1:0]}
C {lab_pin.sym} 780 1100 0 1 {name=l88 lab=TA[1:0]}
C {lab_pin.sym} 820 1130 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=l90 lab=VSS}
T {shifter pull-down, beats the pull-up on a 1.71 V gate} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1100 0 0 {name=MTLN2[1:0] W=6 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l91 lab=TL[1:0]}
C {lab_pin.sym} 1180 1100 0 1 {name=l92 lab=TAB[1:0]}
C {lab_pin.sym} 1220 1130 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1100 0 0 {name=MTLP1[1:0] W=1.5 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 0 {name=l95 lab=TLB[1:0]}
C {lab_pin.sym} 1580 1100 0 1 {name=l96 lab=TL[1:0]}
C {lab_pin.sym} 1620 1070 0 0 {name=l97 lab=VHV}
C {lab_pin.sym} 1620 1100 0 0 {name=l98 lab=VHV}
T {slightly wider than its twin, helps the keeper at power-up} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1100 0 0 {name=MTLP2[1:0] W=1 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 0 {name=l99 lab=TL[1:0]}
C {lab_pin.sym} 1980 1100 0 1 {name=l100 lab=TLB[1:0]}
C {lab_pin.sym} 2020 1070 0 0 {name=l101 lab=VHV}
C {lab_pin.sym} 2020 1100 0 0 {name=l102 lab=VHV}
T {weak pull-up} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1100 0 0 {name=MTDP[1:0] W=8 L=0.5 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1130 0 0 {name=l103 lab=GT[1:0]}
C {lab_pin.sym} 2380 1100 0 1 {name=l104 lab=TL[1:0]}
C {lab_pin.sym} 2420 1070 0 0 {name=l105 lab=VHV}
C {lab_pin.sym} 2420 1100 0 0 {name=l106 lab=VHV}
T {slow pull-down, so the top switch conducts a few ns after the current starts} 2840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1100 0 0 {name=MTDN[1:0] W=0.5 L=8 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 0 {name=l107 lab=GT[1:0]}
C {lab_pin.sym} 2780 1100 0 1 {name=l108 lab=TL[1:0]}
C {lab_pin.sym} 2820 1130 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2820 1100 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1100 0 0 {name=MTK[1:0] W=0.42 L=20 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 0 {name=l159 lab=TL[1:0]}
C {lab_pin.sym} 3180 1100 0 1 {name=l160 lab=VHV}
C {lab_pin.sym} 3220 1130 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 3220 1100 0 0 {name=l162 lab=VSS}
T {keeper: holds TL low while VDDA is absent, so the top switch powers up open} 3240 1140 0 0 0.2 0.2 {}
T {BOTTOM SWITCH PATH} -20 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MBIP[1:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l111 lab=BB[1:0]}
C {lab_pin.sym} -20 1400 0 1 {name=l112 lab=BOTS,BOTR}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 20 1400 0 0 {name=l114 lab=VDDA}
T {input stage} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MBIN[1:0] W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l115 lab=BB[1:0]}
C {lab_pin.sym} 380 1400 0 1 {name=l116 lab=BOTS,BOTR}
C {lab_pin.sym} 420 1430 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MBAP[1:0] W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l119 lab=BA[1:0]}
C {lab_pin.sym} 780 1400 0 1 {name=l120 lab=BB[1:0]}
C {lab_pin.sym} 820 1370 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} 820 1400 0 0 {name=l122 lab=VDDA}
T {true phase for the shifter} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MBAN[1:0] W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l123 lab=BA[1:0]}
C {lab_pin.sym} 1180 1400 0 1 {name=l124 lab=BB[1:0]}
C {lab_pin.sym} 1220 1430 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1400 0 0 {name=MBLN1[1:0] W=6 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l127 lab=BLB[1:0]}
C {lab_pin.sym} 1580 1400 0 1 {name=l128 lab=BA[1:0]}
C {lab_pin.sym} 1620 1430 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=l130 lab=VSS}
T {same shifter as the top path} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1400 0 0 {name=MBLN2[1:0] W=6 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l131 lab=BL[1:0]}
C {lab_pin.sym} 1980 1400 0 1 {name=l132 lab=BB[1:0]}
C {lab_pin.sym} 2020 1430 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2020 1400 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1400 0 0 {name=MBLP1[1:0] W=1.5 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1430 0 0 {name=l135 lab=BLB[1:0]}
C {lab_pin.sym} 2380 1400 0 1 {name=l136 lab=BL[1:0]}
C {lab_pin.sym} 2420 1370 0 0 {name=l137 lab=VHV}
C {lab_pin.sym} 2420 1400 0 0 {name=l138 lab=VHV}
T {slightly wider than its twin, helps the keeper at power-up} 2440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1400 0 0 {name=MBLP2[1:0] W=1 L=1 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1430 0 0 {name=l139 lab=BL[1:0]}
C {lab_pin.sym} 2780 1400 0 1 {name=l140 lab=BLB[1:0]}
C {lab_pin.sym} 2820 1370 0 0 {name=l141 lab=VHV}
C {lab_pin.sym} 2820 1400 0 0 {name=l142 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MBDP[1:0] W=8 L=0.5 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l143 lab=GB[1:0]}
C {lab_pin.sym} -20 1600 0 1 {name=l144 lab=BLB[1:0]}
C {lab_pin.sym} 20 1570 0 0 {name=l145 lab=VHV}
C {lab_pin.sym} 20 1600 0 0 {name=l146 lab=VHV}
T {drives the bottom gate to VHV} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1600 0 0 {name=MBDN[1:0] W=4 L=0.5 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l147 lab=GB[1:0]}
C {lab_pin.sym} 380 1600 0 1 {name=l148 lab=BLB[1:0]}
C {lab_pin.sym} 420 1630 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1600 0 0 {name=MBK[1:0] W=0.42 L=20 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l163 lab=BL[1:0]}
C {lab_pin.sym} 780 1600 0 1 {name=l164 lab=VHV}
C {lab_pin.sym} 820 1630 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l166 lab=VSS}
T {keeper: BL low without VDDA, so the bottom switch powers up open} 840 1640 0 0 0.2 0.2 {}
