* balance: net charge of one biphasic pulse, high range, code 111
.param high_range=1 code=7
.include $ROOT/benches/output_harness.spice
.include $ROOT/benches/balance_pulse.spice
.end
