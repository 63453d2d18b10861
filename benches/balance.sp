* balance: net charge of one biphasic pulse, high range, code 111

* SUPPLIES
VHV vhv 0 {vhv}
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VRAIL rail 0 3.3
IREF rail iref 50u

* CONTROL LINES
* The cathodic steering edge is at 2 us and a tick is 500 ns. The anodic phase
* steers from 17 us, and the bridge is open from 27.5 us. RET is grounded from
* 28 us as in the measurement window, so the charge that the cathodic phase put
* on the STIM and SNK parasitics comes back through the electrode before the
* final reading, as it does in every cycle.
VP_RANGE p_range 0 {vdd}
VP_ST p_st 0 PWL(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0 17u 0 17.001u {vdd} 27u {vdd} 27.001u 0)
VP_TOPR p_topr 0 PWL(0 0 2u 0 2.001u {vdd} 12.5u {vdd} 12.501u 0)
VP_BOTS p_bots 0 PWL(0 0 1.5u 0 1.501u {vdd} 12.5u {vdd} 12.501u 0)
VP_TOPS p_tops 0 PWL(0 0 17u 0 17.001u {vdd} 27.5u {vdd} 27.501u 0)
VP_BOTR p_botr 0 PWL(0 0 16.5u 0 16.501u {vdd} 27.5u {vdd} 27.501u 0)
VP_SHS p_shs 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VP_SHR p_shr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 28u 0 28.001u {vdd})
XB_RANGE p_range 0 0 vddd vddd range sky130_fd_sc_hd__buf_2
XB_ST0 p_st 0 0 vddd vddd st0 sky130_fd_sc_hd__buf_2
XB_ST1 p_st 0 0 vddd vddd st1 sky130_fd_sc_hd__buf_2
XB_ST2 p_st 0 0 vddd vddd st2 sky130_fd_sc_hd__buf_2
XB_STOR 0 0 0 vddd vddd stor sky130_fd_sc_hd__buf_2
XB_STPM 0 0 0 vddd vddd stpm sky130_fd_sc_hd__buf_2
XB_TOPS p_tops 0 0 vddd vddd tops sky130_fd_sc_hd__buf_2
XB_TOPR p_topr 0 0 vddd vddd topr sky130_fd_sc_hd__buf_2
XB_BOTS p_bots 0 0 vddd vddd bots sky130_fd_sc_hd__buf_2
XB_BOTR p_botr 0 0 vddd vddd botr sky130_fd_sc_hd__buf_2
XB_SHS p_shs 0 0 vddd vddd shs sky130_fd_sc_hd__buf_2
XB_SHR p_shr 0 0 vddd vddd shr sky130_fd_sc_hd__buf_2

* OUTPUT STAGE, DAC AND ARRAY
XBR vhv vdda 0 stim ret cs ibcas tops topr bots botr shs shr bunstim_hbridge
XDAC vhv vdda 0 iref range st0 st1 st2 stor stpm g dref drl d0 d1 d2 dor dpm cs ibcas ibop ibcmp bunstim_dac
XARR 0 g dref drl d0 d1 d2 dor dpm bunstim_array

* CHAIN BIAS PINS
RBOP vdda ibop 100k
RBCMP vdda ibcmp 100k

* ELECTRODE
RLOAD stim e 1k
CLOAD e ret 10n

.save v(stim) v(e) v(ret) v(vhv)

.control
tran 2n 30u
let vc = v(e) - v(ret)
let vtop = v(stim) - v(vhv)
let vbot = v(ret) - v(vhv)
meas tran vc_before find vc at=1.45u
meas tran vc_gap find vc at=14u
meas tran vc_after find vc at=29.5u
meas tran vpk_stim max vtop from=1.5u to=28u
meas tran vpk_ret max vbot from=1.5u to=28u
let mismatch = 100 * (vc_after - vc_before) / (vc_before - vc_gap)
let vpk = max(vpk_stim, vpk_ret)
let swing = vc_before - vc_gap
echo "mismatch_pct = $&mismatch"
echo "vpk_above_vhv_v = $&vpk"
echo "vc_swing_v = $&swing"
.endc

.end
