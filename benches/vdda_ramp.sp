* bunstim vdda_ramp: VDDA ramped last with EN low, then one cycle at code 111 from 0 mV
.param code=7 high_range=1 residual=0 en_off=1
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.param vdda_at=5u vdda_ramp=20u en_on=30u
.model bunstim_seq_cosim d_cosim(simulation="$ROOT/build/vl/bunstim_seq_vl.so")

* EN rises at 30 us, so the first cathodic edge falls at 32.25 us, the code is latched at
* 62.25 us and the cycle ends at 77.25 us. The clamp's leakage is read from its lower device.
.control
save v(iref) v(vdda) v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
save @m.xdut.xdac.xmclb.msky130_fd_pr__nfet_01v8[id]
tran 20n 77.5u
let vc = v(e) - v(ret)
meas tran iref_off find v(iref) at=4u
meas tran iref_peak max v(iref) from=0 to=30u
meas tran iref_on find v(iref) at=30u
meas tran i_clamp_on find @m.xdut.xdac.xmclb.msky130_fd_pr__nfet_01v8[id] at=30u
meas tran q2_on find v(q2) at=62.5u
meas tran q1_on find v(q1) at=62.5u
meas tran q0_on find v(q0) at=62.5u
meas tran rail find v(vddd) at=62.5u
meas tran vc_end find vc at=77u
let code = 4 * (q2_on gt rail / 2) + 2 * (q1_on gt rail / 2) + (q0_on gt rail / 2)
let q_left = vc_end * 10e-9 * 1e12
let i_clamp = i_clamp_on * 1e9
echo "iref_no_vdda_v = $&iref_off"
echo "iref_max_v = $&iref_peak"
echo "iref_vdda_up_v = $&iref_on"
echo "i_clamp_na = $&i_clamp"
echo "code_1 = $&code"
echo "q_left_1_pc = $&q_left"
.endc
.end
