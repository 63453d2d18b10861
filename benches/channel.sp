* bunstim channel: three pulses into 1 kOhm + 10 nF from 0 mV, high range, code 111
.param code=7 high_range=1 residual=0 en_off=1
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.model bunstim_seq_cosim d_cosim(simulation="$ROOT/build/vl/bunstim_seq_vl.so")

.include $ROOT/benches/three_cycles.spice
.end
