* dac_high: high-range full scale and droop at code 111, one cathodic phase
.param high_range=1 code=7
.include $ROOT/benches/output_harness.spice
.include $ROOT/benches/dac_phase.spice

.save v(stim) v(e) v(ret) v(vhv) v(d2) v(cs) v(xbr.snk) v(vcg) v(dref)

.control
* The PWL edges are breakpoints, so a 50 ns cap on the step keeps the 2 ns figures.
tran 50n 14u
let vr = v(e) - v(stim)
meas tran v_fs avg vr from=3u to=11.5u
meas tran v_1u find vr at=3u
meas tran v_95u find vr at=11.5u
meas tran v_vcg find v(vcg) at=11.9u
meas tran v_ref find v(dref) at=11.9u
meas tran v_vhv find v(vhv) at=11.9u
meas tran v_cell find v(d2) at=11.9u
meas tran v_cs find v(cs) at=11.9u
meas tran v_snk find v(xbr.snk) at=11.9u
let i_fs = v_fs
let droop = 100 * (v_1u - v_95u) / v_1u
let vds_bias = v_vhv - v_vcg
let vds_cascode = v_snk - v_cs
echo "i_fs_ma = $&i_fs"
echo "droop_pct = $&droop"
echo "vds_casbias_v = $&vds_bias"
echo "vds_cell_v = $&v_cell"
echo "vds_ref_v = $&v_ref"
echo "vds_cascode_v = $&vds_cascode"
echo "v_casgate_v = $&v_vcg"
.endc

.end
