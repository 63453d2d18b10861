* one anodic offset regulation of the output stage at the channel's edges
* Steering runs from 2 us for 5 us, the bottom switch closes a tick earlier and both
* switches open a tick after. RET is not grounded before the reading, because in the
* channel the next pulse, not a window, follows a regulation.
VP_STOR p_stor 0 PWL(0 0 2u 0 2.001u {vdd} 7u {vdd} 7.001u 0)
VP_BOTR p_botr 0 PWL(0 0 1.5u 0 1.501u {vdd} 7.5u {vdd} 7.501u 0)
VP_TOPS p_tops 0 PWL(0 0 2u 0 2.001u {vdd} 7.5u {vdd} 7.501u 0)
VP_SHS p_shs 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VP_SHR p_shr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

.save v(e) v(ret)

.control
tran 20n 9u
let vc = v(e) - v(ret)
meas tran vc_before_read find vc at=1.45u
meas tran vc_after_read find vc at=9u
echo "vc_before = $&vc_before_read"
echo "vc_after = $&vc_after_read"
.endc
