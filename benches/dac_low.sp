* dac_low: low-range full scale at code 111, one cathodic phase
.param high_range=0 code=7
.include $ROOT/benches/output_harness.spice
.include $ROOT/benches/dac_phase.spice

.save v(stim) v(e) v(d2)

.control
* The PWL edges are breakpoints, so a 50 ns cap on the step keeps the 2 ns figures.
tran 50n 14u
let vr = v(e) - v(stim)
meas tran v_fs avg vr from=3u to=11.5u
meas tran v_1u find vr at=3u
meas tran v_95u find vr at=11.5u
meas tran v_cell find v(d2) at=11.9u
let i_fs = 1000 * v_fs
let droop = 100 * (v_1u - v_95u) / v_1u
echo "i_fs_ua = $&i_fs"
echo "droop_low_pct = $&droop"
echo "vds_cell_v = $&v_cell"
.endc

.end
