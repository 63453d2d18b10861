* balance_low: net charge of one biphasic pulse, low range, code 001
.param high_range=0 code=1
.include $ROOT/benches/output_harness.spice
.include $ROOT/benches/balance_pulse.spice
.end
