* bunstim sequencer in Verilator through d_cosim, with kit buffers on VDDD

.subckt bunstim_seq_io VDDD VSS CLK RST_N EN CODE2 CODE1 CODE0 RANGE COMP
+ TOPS TOPR BOTS BOTR SHS SHR ST0 ST1 ST2 STOR STPM RANGEQ CHEN MEAS
+ T1 T2 T3 T4 T5 T6 T7 CCLK Q2 Q1 Q0 SPM1 SPM0 SPI BEN IMM PRB IMC2 IMC1 IMC0 IMERR

* INPUTS
* Thresholds at a third and two thirds of the rail, so a slow edge is read once.
Ain [CLK RST_N EN CODE2 CODE1 CODE0 RANGE COMP IMM] [dclk drst den dc2 dc1 dc0 drange dcomp dimm] seq_in
.model seq_in adc_bridge(in_low={vdd/3} in_high={2*vdd/3} rise_delay=1p fall_delay=1p)

* SEQUENCER
* The model card bunstim_seq_cosim is given by the deck, which knows the project root.
* The probe's five lines come first, in the wrapper's second output vector.
Aseq [dclk drst den dc2 dc1 dc0 drange dcomp dimm]
+ [dprb dimc2 dimc1 dimc0 dimerr
+  dtops dtopr dbots dbotr dshs dshr dst0 dst1 dst2 dstor dstpm drangeq dchen dmeas
+  dt7 dt6 dt5 dt4 dt3 dt2 dt1 dcclk dq2 dq1 dq0 dspm1 dspm0 dspi dben] bunstim_seq_cosim

* OUTPUTS
Aout [dtops dtopr dbots dbotr dshs dshr dst0 dst1 dst2 dstor dstpm drangeq dchen dmeas
+  dt7 dt6 dt5 dt4 dt3 dt2 dt1 dcclk dq2 dq1 dq0 dspm1 dspm0 dspi dben
+  dprb dimc2 dimc1 dimc0 dimerr]
+ [atops atopr abots abotr ashs ashr ast0 ast1 ast2 astor astpm arangeq achen ameas
+  at7 at6 at5 at4 at3 at2 at1 acclk aq2 aq1 aq0 aspm1 aspm0 aspi aben
+  aprb aimc2 aimc1 aimc0 aimerr] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n input_load=1f)

* Each line leaves the logic through a kit buffer, so the blocks see real edges.
Xbtops atops VSS VSS VDDD VDDD TOPS sky130_fd_sc_hd__buf_2
Xbtopr atopr VSS VSS VDDD VDDD TOPR sky130_fd_sc_hd__buf_2
Xbbots abots VSS VSS VDDD VDDD BOTS sky130_fd_sc_hd__buf_2
Xbbotr abotr VSS VSS VDDD VDDD BOTR sky130_fd_sc_hd__buf_2
Xbshs ashs VSS VSS VDDD VDDD SHS sky130_fd_sc_hd__buf_2
Xbshr ashr VSS VSS VDDD VDDD SHR sky130_fd_sc_hd__buf_2
Xbst0 ast0 VSS VSS VDDD VDDD ST0 sky130_fd_sc_hd__buf_2
Xbst1 ast1 VSS VSS VDDD VDDD ST1 sky130_fd_sc_hd__buf_2
Xbst2 ast2 VSS VSS VDDD VDDD ST2 sky130_fd_sc_hd__buf_2
Xbstor astor VSS VSS VDDD VDDD STOR sky130_fd_sc_hd__buf_2
Xbstpm astpm VSS VSS VDDD VDDD STPM sky130_fd_sc_hd__buf_2
Xbrange arangeq VSS VSS VDDD VDDD RANGEQ sky130_fd_sc_hd__buf_2
Xbchen achen VSS VSS VDDD VDDD CHEN sky130_fd_sc_hd__buf_2
Xbmeas ameas VSS VSS VDDD VDDD MEAS sky130_fd_sc_hd__buf_2
Xbt1 at1 VSS VSS VDDD VDDD T1 sky130_fd_sc_hd__buf_2
Xbt2 at2 VSS VSS VDDD VDDD T2 sky130_fd_sc_hd__buf_2
Xbt3 at3 VSS VSS VDDD VDDD T3 sky130_fd_sc_hd__buf_2
Xbt4 at4 VSS VSS VDDD VDDD T4 sky130_fd_sc_hd__buf_2
Xbt5 at5 VSS VSS VDDD VDDD T5 sky130_fd_sc_hd__buf_2
Xbt6 at6 VSS VSS VDDD VDDD T6 sky130_fd_sc_hd__buf_2
Xbt7 at7 VSS VSS VDDD VDDD T7 sky130_fd_sc_hd__buf_2
Xbcclk acclk VSS VSS VDDD VDDD CCLK sky130_fd_sc_hd__buf_2
Xbq2 aq2 VSS VSS VDDD VDDD Q2 sky130_fd_sc_hd__buf_2
Xbq1 aq1 VSS VSS VDDD VDDD Q1 sky130_fd_sc_hd__buf_2
Xbq0 aq0 VSS VSS VDDD VDDD Q0 sky130_fd_sc_hd__buf_2
Xbspm1 aspm1 VSS VSS VDDD VDDD SPM1 sky130_fd_sc_hd__buf_2
Xbspm0 aspm0 VSS VSS VDDD VDDD SPM0 sky130_fd_sc_hd__buf_2
Xbspi aspi VSS VSS VDDD VDDD SPI sky130_fd_sc_hd__buf_2
Xbben aben VSS VSS VDDD VDDD BEN sky130_fd_sc_hd__buf_2
Xbprb aprb VSS VSS VDDD VDDD PRB sky130_fd_sc_hd__buf_2
Xbimc2 aimc2 VSS VSS VDDD VDDD IMC2 sky130_fd_sc_hd__buf_2
Xbimc1 aimc1 VSS VSS VDDD VDDD IMC1 sky130_fd_sc_hd__buf_2
Xbimc0 aimc0 VSS VSS VDDD VDDD IMC0 sky130_fd_sc_hd__buf_2
Xbimerr aimerr VSS VSS VDDD VDDD IMERR sky130_fd_sc_hd__buf_2
.ends
