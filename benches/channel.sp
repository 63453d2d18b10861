* bunstim channel: three pulses into 1 kOhm + 10 nF from 0 mV, high range, code 111
.param code=7 high_range=1 residual=0 en_off=1
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.model bunstim_seq_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/bunstim_seq.vvp"])

.control
save v(stim) v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
tran 20n 137.25u
let ielectrode = (v(stim) - v(e)) / 1k
set wr_singlescale
set wr_vecnames
wrdata cycles.txt v(e) v(ret) v(q2) v(q1) v(q0) v(vddd) v(stim) ielectrode
.endc
.end
