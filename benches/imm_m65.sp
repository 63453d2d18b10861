* bunstim imm_m65: residual after three cycles from -65 mV placed after the probe, 2.6 times the load, mode on, high range, code 111
.param code=7 high_range=1 residual=0 en_off=1
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.param imm=1 load=2.6 preset=-0.065
.model bunstim_seq_cosim d_cosim(simulation="$ROOT/build/vl/bunstim_seq_vl.so")

.include $ROOT/benches/imm_train.spice
.end
