* dac_high: high-range full scale and droop at code 111, one cathodic phase

* SUPPLIES
VHV vhv 0 {vhv}
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VRAIL rail 0 3.3
IREF rail iref 50u

* CONTROL LINES
* The cathodic steering edge is at 2 us and a tick is 500 ns.
VP_RANGE p_range 0 {vdd}
VP_ST p_st 0 PWL(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
VP_TOPR p_topr 0 PWL(0 0 2u 0 2.001u {vdd} 12.5u {vdd} 12.501u 0)
VP_BOTS p_bots 0 PWL(0 0 1.5u 0 1.501u {vdd} 12.5u {vdd} 12.501u 0)
VP_SH p_sh 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
XB_RANGE p_range 0 0 vddd vddd range sky130_fd_sc_hd__buf_2
XB_ST0 p_st 0 0 vddd vddd st0 sky130_fd_sc_hd__buf_2
XB_ST1 p_st 0 0 vddd vddd st1 sky130_fd_sc_hd__buf_2
XB_ST2 p_st 0 0 vddd vddd st2 sky130_fd_sc_hd__buf_2
XB_STOR 0 0 0 vddd vddd stor sky130_fd_sc_hd__buf_2
XB_STPM 0 0 0 vddd vddd stpm sky130_fd_sc_hd__buf_2
XB_TOPS 0 0 0 vddd vddd tops sky130_fd_sc_hd__buf_2
XB_TOPR p_topr 0 0 vddd vddd topr sky130_fd_sc_hd__buf_2
XB_BOTS p_bots 0 0 vddd vddd bots sky130_fd_sc_hd__buf_2
XB_BOTR 0 0 0 vddd vddd botr sky130_fd_sc_hd__buf_2
XB_SHS p_sh 0 0 vddd vddd shs sky130_fd_sc_hd__buf_2
XB_SHR p_sh 0 0 vddd vddd shr sky130_fd_sc_hd__buf_2

* OUTPUT STAGE, DAC AND ARRAY
XBR vhv vdda 0 stim ret cs ibcas tops topr bots botr shs shr bunstim_hbridge
XDAC vhv vdda 0 iref range st0 st1 st2 stor stpm g dref drl d0 d1 d2 dor dpm cs ibcas ibop ibcmp bunstim_dac
XARR 0 g dref drl d0 d1 d2 dor dpm bunstim_array

* CHAIN BIAS PINS
* Stand-ins for the op-amp and comparator bias diodes, about 1.3 V at 5 uA.
RBOP vdda ibop 100k
RBCMP vdda ibcmp 100k

* ELECTRODE
RLOAD stim e 1k
CLOAD e ret 10n

.save v(stim) v(e) v(ret) v(vhv) v(d2) v(cs) v(xbr.snk) v(xbr.vcg)

.control
tran 2n 14u
let vr = v(e) - v(stim)
meas tran v_fs avg vr from=3u to=11.5u
meas tran v_1u find vr at=3u
meas tran v_95u find vr at=11.5u
meas tran v_vcg find v(xbr.vcg) at=11.9u
meas tran v_vhv find v(vhv) at=11.9u
meas tran v_cell find v(d2) at=11.9u
meas tran v_cs find v(cs) at=11.9u
meas tran v_snk find v(xbr.snk) at=11.9u
let i_fs = v_fs
let droop = 100 * (v_1u - v_95u) / v_1u
let vds_bias = v_vhv - v_vcg
let vds_cascode = v_snk - v_cs
echo "i_fs_ma = $&i_fs"
echo "droop_pct = $&droop"
echo "vds_casbias_v = $&vds_bias"
echo "vds_cell_v = $&v_cell"
echo "vds_cascode_v = $&vds_cascode"
echo "v_casgate_v = $&v_vcg"
.endc

.end
