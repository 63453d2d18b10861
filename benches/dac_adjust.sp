* dac_adjust: offset-regulation and pulse-modulation currents in one cathodic phase, both ranges
.param high_range=1 code=0
.include $ROOT/benches/output_harness.spice

* ADJUSTMENT STEERING
* The regulation group steers from 2 to 12 us and the modulation group from 14 to 24 us,
* each alone at code 000, inside one cathodic phase. The electrode takes about 155 mV in
* the high range, far inside the sink's compliance.
VP_ST0 p_st0 0 0
VP_ST1 p_st1 0 0
VP_ST2 p_st2 0 0
VP_STOR p_stor 0 PWL(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
VP_STPM p_stpm 0 PWL(0 0 14u 0 14.001u {vdd} 24u {vdd} 24.001u 0)
VP_TOPR p_topr 0 PWL(0 0 2u 0 2.001u {vdd} 24.5u {vdd} 24.501u 0)
VP_BOTS p_bots 0 PWL(0 0 1.5u 0 1.501u {vdd} 24.5u {vdd} 24.501u 0)
VP_TOPS p_tops 0 0
VP_BOTR p_botr 0 0
VP_SHS p_shs 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VP_SHR p_shr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

.save v(stim) v(e)

.control
tran 50n 26u
let vr = v(e) - v(stim)
meas tran v_or avg vr from=3u to=11.5u
meas tran v_pm avg vr from=15u to=23.5u
let i_or = 1e3 * v_or
let i_pm = 1e3 * v_pm
echo "i_or_high_ua = $&i_or"
echo "i_pm_high_ua = $&i_pm"

alterparam high_range=0
reset
tran 50n 26u
let vr = v(e) - v(stim)
meas tran v_or avg vr from=3u to=11.5u
meas tran v_pm avg vr from=15u to=23.5u
let i_or = 1e3 * v_or
let i_pm = 1e3 * v_pm
echo "i_or_low_ua = $&i_or"
echo "i_pm_low_ua = $&i_pm"
.endc

.end
