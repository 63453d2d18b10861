* probe_cell: probe current into 0 and 150 mV in both ranges, and its off leakage at 5.5 V
.param high_range=1 code=0
.include $ROOT/benches/output_harness.spice

* BRIDGE AT REST
* Both shorts stay closed, so the bridge and its electrode take no part.
VP_ST0 p_st0 0 0
VP_ST1 p_st1 0 0
VP_ST2 p_st2 0 0
VP_STOR p_stor 0 0
VP_STPM p_stpm 0 0
VP_TOPS p_tops 0 0
VP_TOPR p_topr 0 0
VP_BOTS p_bots 0 0
VP_BOTR p_botr 0 0
VP_SHS p_shs 0 {vdd}
VP_SHR p_shr 0 {vdd}

* PROBE
* The chain turns off at 20 us with the probe still asked for, and the probe is dropped at
* 25 us before its output rises to 5.5 V.
VDDM vddm 0 {vdd}
VCHEN chen 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 25u 0 25.002u {vdd})
VPRB prb 0 pwl(0 0 5u 0 5.002u {vdd} 25u {vdd} 25.002u 0)
VOUT out 0 pwl(0 0 15u 0 16u 0.15 26u 0.15 27u 5.5)
XPRB vddm 0 g range chen prb out bunstim_probe

.save i(vout) v(g) v(xprb.pg) v(xprb.px) v(xprb.kp)

.control
tran 50n 40u
meas tran i_0 avg i(vout) from=14u to=15u
meas tran i_150 avg i(vout) from=19u to=20u
meas tran i_chain avg i(vout) from=24u to=25u
meas tran i_leak avg i(vout) from=35u to=40u
meas tran q_first integ i(vout) from=5u to=15u
meas tran v_kp find v(xprb.kp) at=15u
meas tran v_pg find v(xprb.pg) at=15u
meas tran v_px find v(xprb.px) at=15u
let high_0 = i_0 * 1e6
let high_150 = i_150 * 1e6
let chain_off = i_chain * 1e9
let leak = i_leak * 1e12
let first_phase = 100 * q_first / (i_0 * 10u)
let out_resistance = 0.15 / (i_0 - i_150) / 1e6
echo "i_high_0_ua = $&high_0"
echo "i_high_150_ua = $&high_150"
echo "first_phase_pct = $&first_phase"
echo "r_out_mohm = $&out_resistance"
echo "i_chain_off_na = $&chain_off"
echo "i_off_5v5_pa = $&leak"
echo "v_copy_drain_v = $&v_kp"
echo "v_mirror_gate_v = $&v_pg"
echo "v_mirror_drain_v = $&v_px"

alterparam high_range=0
reset
tran 50n 20u
meas tran i_0 avg i(vout) from=14u to=15u
meas tran i_150 avg i(vout) from=19u to=20u
let low_0 = i_0 * 1e6
let low_150 = i_150 * 1e6
echo "i_low_0_ua = $&low_0"
echo "i_low_150_ua = $&low_150"
.endc

.end
