* output-stage harness: supplies, reference, line buffers, H-bridge, DAC, array and electrode
* A deck sets high_range and code, and drives the nodes p_st0 .. p_shr, p_stor and p_stpm.

* SUPPLIES
VHV vhv 0 {vhv}
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VRAIL rail 0 3.3
IREF rail iref 50u

* CONTROL LINES
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
VP_RANGE p_range 0 {vdd*high_range}
XB_RANGE p_range 0 0 vddd vddd range sky130_fd_sc_hd__buf_2
XB_ST0 p_st0 0 0 vddd vddd st0 sky130_fd_sc_hd__buf_2
XB_ST1 p_st1 0 0 vddd vddd st1 sky130_fd_sc_hd__buf_2
XB_ST2 p_st2 0 0 vddd vddd st2 sky130_fd_sc_hd__buf_2
XB_STOR p_stor 0 0 vddd vddd stor sky130_fd_sc_hd__buf_2
XB_STPM p_stpm 0 0 vddd vddd stpm sky130_fd_sc_hd__buf_2
XB_TOPS p_tops 0 0 vddd vddd tops sky130_fd_sc_hd__buf_2
XB_TOPR p_topr 0 0 vddd vddd topr sky130_fd_sc_hd__buf_2
XB_BOTS p_bots 0 0 vddd vddd bots sky130_fd_sc_hd__buf_2
XB_BOTR p_botr 0 0 vddd vddd botr sky130_fd_sc_hd__buf_2
XB_SHS p_shs 0 0 vddd vddd shs sky130_fd_sc_hd__buf_2
XB_SHR p_shr 0 0 vddd vddd shr sky130_fd_sc_hd__buf_2

* The sequencer raises the output-stage bias three ticks before the first steering edge.
VP_BEN p_ben 0 PWL(0 0 0.5u 0 0.501u {vdd})
XB_BEN p_ben 0 0 vddd vddd ben sky130_fd_sc_hd__buf_2

* OUTPUT STAGE, DAC AND ARRAY
XBR vhv vdda 0 stim ret cs ibcas tops topr bots botr shs shr vcg ben bunstim_hbridge
XDAC vhv vdda 0 iref range st0 st1 st2 stor stpm g dref drl d0 d1 d2 dor dpm cs ibcas ibop ibcmp vcg ben bunstim_dac
XARR 0 g dref drl d0 d1 d2 dor dpm bunstim_array

* CHAIN BIAS PINS
* Stand-ins for the op-amp and comparator bias diodes, about 1.3 V at 5 uA.
RBOP vdda ibop 100k
RBCMP vdda ibcmp 100k

* ELECTRODE
RLOAD stim e 1k
CLOAD e ret 10n
