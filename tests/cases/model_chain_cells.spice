* hand-written chain cells for the threshold spread: equal segments and known devices
.subckt bunstim_comparator VDDM VSS INP INN MID
X0 MID store xp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 xn store MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X2 pa xp tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2
X3 tail xp pa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2
X4 pb xn tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2
X5 pa na VSS sky130_fd_pr__res_high_po_0p69 l=99.753
X6 na VDDM VSS sky130_fd_pr__res_high_po_0p69 l=99.753
X7 pb VDDM VSS sky130_fd_pr__res_high_po_0p69 l=199.753
X8 src pa xa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X9 xb pb src VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X10 la lb xa VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X11 lb la xb VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt bunstim_ladder VDDM VSS EN T1 T2 T3 T4 T5 T6 T7 TAP MID
XMEN_P N8 ENB VDDM VDDM sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XMEN_N N0 EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8
XR0 N0 N1 VSS sky130_fd_pr__res_high_po_0p69 l=20 mult=1 m=1
XR1 N1 N2 VSS sky130_fd_pr__res_high_po_0p69 l=20 mult=1 m=1
XR2 N2 N3 VSS sky130_fd_pr__res_high_po_0p69 l=20 mult=1 m=1
XR3 N3 MID VSS sky130_fd_pr__res_high_po_0p69 l=20 mult=1 m=1
XR4 MID N5 VSS sky130_fd_pr__res_high_po_0p69 l=20 mult=1 m=1
XR5 N5 N6 VSS sky130_fd_pr__res_high_po_0p69 l=20 mult=1 m=1
XR6 N6 N7 VSS sky130_fd_pr__res_high_po_0p69 l=20 mult=1 m=1
XR7 N7 N8 VSS sky130_fd_pr__res_high_po_0p69 l=20 mult=1 m=1
XS1 TAP T1 N7 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XS2 TAP T2 N6 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XS3 TAP T3 N5 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XS4 TAP T4 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XS5 TAP T5 N3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XS6 TAP T6 N2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XS7 TAP T7 N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt bunstim_diffnet VDDM VSS STIM RET MEAS EN INP INN OUT
XR1A ES NS VSS sky130_fd_pr__res_high_po_0p69 l=99.753
XR1B NS INN VSS sky130_fd_pr__res_high_po_0p69 l=99.753
XR2 INN OUT VSS sky130_fd_pr__res_high_po_0p69 l=99.753
XR3 ER INP VSS sky130_fd_pr__res_high_po_0p69 l=99.753
.ends
