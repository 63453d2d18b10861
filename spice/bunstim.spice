* bunstim channel: sequencer, DAC and array, H-bridge, measurement chain and impedance probe

.include bunstim_seq.spice
.include bunstim_subtractor.spice

.subckt bunstim VHV VDDA VDDM VDDD VSS STIM RET IREF CLK RST_N EN CODE2 CODE1 CODE0 RANGE
+ Q2 Q1 Q0 SPM1 SPM0 SPI IMM IMC2 IMC1 IMC0 IMERR

* SEQUENCER
Xseq VDDD VSS CLK RST_N EN CODE2 CODE1 CODE0 RANGE COMP
+ TOPS TOPR BOTS BOTR SHS SHR ST0 ST1 ST2 STOR STPM RANGEQ CHEN MEAS
+ T1 T2 T3 T4 T5 T6 T7 CCLK Q2 Q1 Q0 SPM1 SPM0 SPI BEN IMM PRB IMC2 IMC1 IMC0 IMERR bunstim_seq_io

* DAC, ARRAY AND OUTPUT STAGE
Xdac VHV VDDA VSS IREF RANGEQ ST0 ST1 ST2 STOR STPM G DREF DRL D0 D1 D2 DOR DPM CS
+ IBCAS IBOP IBCMP VCG BEN bunstim_dac
Xarray VSS G DREF DRL D0 D1 D2 DOR DPM bunstim_array
Xbridge VHV VDDA VSS STIM RET CS IBCAS TOPS TOPR BOTS BOTR SHS SHR VCG BEN bunstim_hbridge

* MEASUREMENT CHAIN
Xsub VDDM VSS STIM RET MEAS CHEN IBOP SUB bunstim_subtractor
Xladder VDDM VSS CHEN T1 T2 T3 T4 T5 T6 T7 TAP MID bunstim_ladder
Xcomp VDDM VSS TAP SUB MID CCLK CHEN MEAS IBCMP COMP bunstim_comparator

* IMPEDANCE PROBE
Xprobe VDDM VSS G RANGEQ CHEN PRB STIM bunstim_probe

* Estimated wiring between blocks, to be replaced by extraction
CW_TAP TAP VSS 50f
CW_MID MID VSS 20f
CW_COMP COMP VSS 20f
.ends
