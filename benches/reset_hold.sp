* bunstim reset_hold: RST_N held 80 us from the gap of a 111 pulse with EN low, electrode 100 us later
.param code=7 high_range=1 residual=0 en_off=14.25u
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.param reset_at=14.25u reset_width=80u
.model bunstim_seq_cosim d_cosim(simulation="$ROOT/build/vl/bunstim_seq_vl.so")

.control
save v(stim) v(e) v(ret)
tran 20n 116u
set wr_singlescale
set wr_vecnames
wrdata electrode.txt v(e) v(ret) v(stim)
.endc
.end
