* one biphasic pulse of the output stage at the channel's edges
* The cathodic steering edge is at 2 us and a tick is 500 ns. RET is grounded from
* 28 us, one tick after the bridge opens, as in the measurement window.
VP_ST0 p_st0 0 PWL(0 0 2u 0 2.001u {vdd*bit0} 12u {vdd*bit0} 12.001u 0 17u 0 17.001u {vdd*bit0} 27u {vdd*bit0} 27.001u 0)
VP_ST1 p_st1 0 PWL(0 0 2u 0 2.001u {vdd*bit1} 12u {vdd*bit1} 12.001u 0 17u 0 17.001u {vdd*bit1} 27u {vdd*bit1} 27.001u 0)
VP_ST2 p_st2 0 PWL(0 0 2u 0 2.001u {vdd*bit2} 12u {vdd*bit2} 12.001u 0 17u 0 17.001u {vdd*bit2} 27u {vdd*bit2} 27.001u 0)
* pm adds the pulse-modulation group to the cathodic phase
VP_STPM p_stpm 0 PWL(0 0 2u 0 2.001u {vdd*pm} 12u {vdd*pm} 12.001u 0)
VP_TOPR p_topr 0 PWL(0 0 2u 0 2.001u {vdd} 12.5u {vdd} 12.501u 0)
VP_BOTS p_bots 0 PWL(0 0 1.5u 0 1.501u {vdd} 12.5u {vdd} 12.501u 0)
VP_TOPS p_tops 0 PWL(0 0 17u 0 17.001u {vdd} 27.5u {vdd} 27.501u 0)
VP_BOTR p_botr 0 PWL(0 0 16.5u 0 16.501u {vdd} 27.5u {vdd} 27.501u 0)
VP_SHS p_shs 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VP_SHR p_shr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 28u 0 28.001u {vdd})

.save v(e) v(ret)

* The channel runs its benches at a 20 ns step, so this pulse does too.
.control
tran 20n 30u
let vc = v(e) - v(ret)
meas tran vc_before_read find vc at=1.45u
meas tran vc_gap_read find vc at=14u
meas tran vc_after_read find vc at=29.5u
echo "vc_before = $&vc_before_read"
echo "vc_gap = $&vc_gap_read"
echo "vc_after = $&vc_after_read"
.endc
