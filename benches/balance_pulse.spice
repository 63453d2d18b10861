* one biphasic pulse for the balance benches
* The cathodic steering edge is at 2 us and a tick is 500 ns. The anodic phase
* steers from 17 us, and the bridge is open from 27.5 us. RET is grounded from
* 28 us as in the measurement window, so the charge that the cathodic phase put
* on the STIM and SNK parasitics comes back through the electrode before the
* final reading, as it does in every cycle.
VP_ST0 p_st0 0 PWL(0 0 2u 0 2.001u {vdd*bit0} 12u {vdd*bit0} 12.001u 0 17u 0 17.001u {vdd*bit0} 27u {vdd*bit0} 27.001u 0)
VP_ST1 p_st1 0 PWL(0 0 2u 0 2.001u {vdd*bit1} 12u {vdd*bit1} 12.001u 0 17u 0 17.001u {vdd*bit1} 27u {vdd*bit1} 27.001u 0)
VP_ST2 p_st2 0 PWL(0 0 2u 0 2.001u {vdd*bit2} 12u {vdd*bit2} 12.001u 0 17u 0 17.001u {vdd*bit2} 27u {vdd*bit2} 27.001u 0)
VP_STOR p_stor 0 0
VP_STPM p_stpm 0 0
VP_TOPR p_topr 0 PWL(0 0 2u 0 2.001u {vdd} 12.5u {vdd} 12.501u 0)
VP_BOTS p_bots 0 PWL(0 0 1.5u 0 1.501u {vdd} 12.5u {vdd} 12.501u 0)
VP_TOPS p_tops 0 PWL(0 0 17u 0 17.001u {vdd} 27.5u {vdd} 27.501u 0)
VP_BOTR p_botr 0 PWL(0 0 16.5u 0 16.501u {vdd} 27.5u {vdd} 27.501u 0)
VP_SHS p_shs 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VP_SHR p_shr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 28u 0 28.001u {vdd})

.save v(stim) v(e) v(ret) v(vhv)

.control
* Every PWL corner is a breakpoint, so the step shrinks at each edge without a tight
* cap. A 50 ns cap gave the 2 ns figures within 0.001% at every corner in a sixth of the time.
tran 50n 30u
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

