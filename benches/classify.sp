* bunstim classify: code latched for preset residuals, code 000
.param code=0 high_range=1 residual=0 en_off=1
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.model bunstim_seq_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/bunstim_seq.vvp"])

.control
save v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
set wr_singlescale
set wr_vecnames

* One cycle up to the latch for each residual
foreach name m65 m10 p35 p85
  if $name eq 'm65'
    alterparam residual=-0.065
  end
  if $name eq 'm10'
    alterparam residual=-0.010
  end
  if $name eq 'p35'
    alterparam residual=0.035
  end
  if $name eq 'p85'
    alterparam residual=0.085
  end
  reset
  tran 20n 32.75u
  wrdata classify_$name.txt v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
end
.endc
.end
