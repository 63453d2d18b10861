.subckt bunstim_subtractor VDDM VSS STIM RET MEAS EN IB OUT
Xnet VDDM VSS STIM RET MEAS EN INP INN OUT bunstim_diffnet
Xamp VDDM VSS INP INN OUT IB EN bunstim_opamp

* route to the comparator, estimated until the chain is drawn
CW_OUT OUT VSS 0.5p
.ends bunstim_subtractor
