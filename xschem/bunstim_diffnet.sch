v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDM}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=STIM}
C {iopin.sym} -200 120 0 0 {name=p4 lab=RET}
C {ipin.sym} -200 160 0 0 {name=p5 lab=MEAS}
C {ipin.sym} -200 200 0 0 {name=p6 lab=EN}
C {iopin.sym} -200 240 0 0 {name=p7 lab=INP}
C {iopin.sym} -200 280 0 0 {name=p8 lab=INN}
C {iopin.sym} -200 320 0 0 {name=p9 lab=OUT}
T {INPUT SWITCHES} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MMB_P W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=MEASB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=MEAS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDM}
T {minimum inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MMB_N W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=MEASB}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=MEAS}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MSS W=20 L=0.5 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=STIM}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=MEASD}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=ES}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {5 V drain for STIM at VHV, Ron near 0.1% of R1. Two 10 um fingers, because 5 um fingers hit a kit bin with negative pclm in transient} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MSR W=20 L=0.5 nf=2 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=MEASD}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=ER}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matches MSS} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MHS W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=ES}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=MEASB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {holds the open end at VSS, so the op-amp waits at VCM} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MHR W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=ER}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=MEASB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matches MHS} 2040 40 0 0 0.2 0.2 {}
T {RESISTORS, 50 KOHM UNITS} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=R1S[3:0] L=101 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=ES,NS1[2:0]}
C {lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=NS1[2:0],INN}
C {lab_pin.sym} -20 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {R1 200 kOhm, 0.69 by 101 um units matched to 0.4% each} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=R2S[15:0] L=101 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l28 sig_type=std_logic lab=INN,NS2[14:0]}
C {lab_pin.sym} 400 230 0 0 {name=l29 sig_type=std_logic lab=NS2[14:0],OUT}
C {lab_pin.sym} 380 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {R2, 800 kOhm for G = 4} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 200 0 0 {name=R1R[3:0] L=101 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l31 sig_type=std_logic lab=ER,NR1[2:0]}
C {lab_pin.sym} 800 230 0 0 {name=l32 sig_type=std_logic lab=NR1[2:0],INP}
C {lab_pin.sym} 780 200 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {matches R1S} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 200 0 0 {name=R2R[11:0] L=101 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l34 sig_type=std_logic lab=INP,NR2[10:0]}
C {lab_pin.sym} 1200 230 0 0 {name=l35 sig_type=std_logic lab=NR2[10:0],VCM}
C {lab_pin.sym} 1180 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {600 kOhm, the divider's 200 kOhm Thevenin completes R2} 1220 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 200 0 0 {name=RDH[7:0] L=101 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l37 sig_type=std_logic lab=VDIV,NDH[6:0]}
C {lab_pin.sym} 1600 230 0 0 {name=l38 sig_type=std_logic lab=NDH[6:0],VCM}
C {lab_pin.sym} 1580 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {VCM divider upper 400 kOhm} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 200 0 0 {name=RDL[7:0] L=101 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l40 sig_type=std_logic lab=VCM,NDL[6:0]}
C {lab_pin.sym} 2000 230 0 0 {name=l41 sig_type=std_logic lab=NDL[6:0],VSS}
C {lab_pin.sym} 1980 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {VCM divider lower 400 kOhm} 2020 240 0 0 0.2 0.2 {}
T {LEAD CAPACITORS} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CLS model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l43 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 430 0 0 {name=l44 sig_type=std_logic lab=OUT}
T {0.3 pF, about a quarter of the summing node's capacitance, cancels its pole} 20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CLR model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l45 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 430 0 0 {name=l46 sig_type=std_logic lab=VCM}
T {matches CLS} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CVCM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l47 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 800 430 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {1 pF holds VCM as the output holds the other side, and filters the divider's noise} 820 440 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 500 0 0 0.4 0.4 {}
C {capa.sym} 0 600 0 0 {name=CW_INN value=20f m=1}
C {lab_pin.sym} 0 570 0 0 {name=l49 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 630 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 400 600 0 0 {name=CW_INP value=20f m=1}
C {lab_pin.sym} 400 570 0 0 {name=l51 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 630 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {DIVIDER ENABLE} 0 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MEB_P W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 800 0 1 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 770 0 0 {name=l55 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=VDDM}
T {minimum inverter} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MEB_N W=0.5 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l57 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 800 0 1 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 830 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MDIV W=40 L=0.18 nf=8 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l61 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 780 800 0 1 {name=l62 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 770 0 0 {name=l63 sig_type=std_logic lab=VDDM}
C {lab_pin.sym} 820 800 0 0 {name=l64 sig_type=std_logic lab=VDDM}
T {Placed at the top, because with a bottom switch VDDM would still feed R2R and R1R into the held input end. About 110 Ohm moves VCM by 0.02%. L = 0.18, since the 0.15 bin leaks 0.4 uA at ff_hot} 840 840 0 0 0.2 0.2 {}
T {INPUT SWITCH DELAY} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MMD_P W=2 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l200 lab=MEASD}
C {lab_pin.sym} -20 1100 0 1 {name=l201 lab=MEASB}
C {lab_pin.sym} 20 1070 0 0 {name=l202 lab=VDDM}
C {lab_pin.sym} 20 1100 0 0 {name=l203 lab=VDDM}
T {Second inverter, so the input switches close after the hold switches and the comparator's offset store have opened} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MMD_N W=1 L=0.15 nf=1 mult=1 sa=0 sb=0 sd=0 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l204 lab=MEASD}
C {lab_pin.sym} 380 1100 0 1 {name=l205 lab=MEASB}
C {lab_pin.sym} 420 1130 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l207 lab=VSS}
T {second inverter} 440 1140 0 0 0.2 0.2 {}
