* bunstim idle: one cycle, then EN low; supply current after the train
.param code=7 high_range=1 residual=0 en_off=12.25u
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.model bunstim_seq_cosim d_cosim(simulation="$ROOT/build/vl/bunstim_seq_vl.so")

.control
save i(vhv) i(vdda) i(vddm) i(vddd)
tran 20n 70u
let supply = -(i(vhv) + i(vdda) + i(vddm) + i(vddd))
set wr_singlescale
set wr_vecnames
wrdata idle.txt supply
.endc
.end
