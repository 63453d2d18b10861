* one cathodic phase: steering edge at 2 us, a tick is 500 ns
VP_ST0 p_st0 0 PWL(0 0 2u 0 2.001u {vdd*bit0} 12u {vdd*bit0} 12.001u 0)
VP_ST1 p_st1 0 PWL(0 0 2u 0 2.001u {vdd*bit1} 12u {vdd*bit1} 12.001u 0)
VP_ST2 p_st2 0 PWL(0 0 2u 0 2.001u {vdd*bit2} 12u {vdd*bit2} 12.001u 0)
VP_STOR p_stor 0 0
VP_STPM p_stpm 0 0
VP_TOPR p_topr 0 PWL(0 0 2u 0 2.001u {vdd} 12.5u {vdd} 12.501u 0)
VP_BOTS p_bots 0 PWL(0 0 1.5u 0 1.501u {vdd} 12.5u {vdd} 12.501u 0)
VP_TOPS p_tops 0 0
VP_BOTR p_botr 0 0
VP_SHS p_shs 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VP_SHR p_shr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
