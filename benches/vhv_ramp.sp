* bunstim vhv_ramp: VHV ramped from 0 over 200 us with EN high, high range, code 111
.param code=7 high_range=1 residual=0 en_off=1
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.param vhv_ramp=200u
.model bunstim_seq_cosim d_cosim(simulation="$ROOT/build/vl/bunstim_seq_vl.so")

.control
save v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
tran 20n 182.25u
set wr_singlescale
set wr_vecnames
wrdata cycles.txt v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
.endc
.end
