* bunstim en_drop: EN falls after a 111 code from +85 mV, electrode 100 us later
.param code=7 high_range=1 residual=0.085 en_off=33.25u
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.model bunstim_seq_cosim d_cosim(simulation="$ROOT/build/vl/bunstim_seq_vl.so")

.control
save v(stim) v(e) v(ret)
tran 20n 150u
set wr_singlescale
set wr_vecnames
wrdata electrode.txt v(e) v(ret) v(stim)
.endc
.end
