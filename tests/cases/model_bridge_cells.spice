* hand-written cells for the short-switch search
.subckt bunstim_dac VSS RET
X0 RET g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends
.subckt bunstim_hbridge VHV VSS STIM RET SNK
X0 VSS gs[1] STIM VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X1 VSS gs[0] RET VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X12 RET gs[0] VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X2 SNK gb[0] RET VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X3 RET tl VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
X4 RET g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt bunstim_comparator VDDM VSS INP INN MID
X0 MID store xp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X21 tail xn pb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2
X22 tail xp pa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2
X23 pa xp tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2
.ends
