* bunstim imm_probe: band and code in use after the impedance probe, high range, code 111
.param code=7 high_range=1 residual=0 en_off=1
.include $ROOT/spice/bunstim.spice
.include $ROOT/benches/channel_harness.spice
.param imm=1 load=1
.model bunstim_seq_cosim d_cosim(simulation="$ROOT/build/vl/bunstim_seq_vl.so")

* The probe starts at tick 162 after EN rises (81.25 us), the decisions strobe at 91.5, 92
* and 92.5 us, and the band is latched at 92.75 us. The run ends there, before any pulse.
.control
save v(stim) v(ret) v(q2) v(q1) v(q0) v(imc2) v(imc1) v(imc0) v(imerr) v(vddd)
tran 20n 93.05u
let probe = v(stim) - v(ret)
meas tran probe_first find probe at=91.5u
meas tran probe_last find probe at=92.5u
meas tran rail find v(vddd) at=93u
meas tran b2 find v(q2) at=93u
meas tran b1 find v(q1) at=93u
meas tran b0 find v(q0) at=93u
meas tran c2 find v(imc2) at=93u
meas tran c1 find v(imc1) at=93u
meas tran c0 find v(imc0) at=93u
meas tran error find v(imerr) at=93u
let half = rail / 2
let band = 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let imcode = 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
let imerr = error gt half
let first_mv = probe_first * 1e3
let last_mv = probe_last * 1e3
echo "band = $&band"
echo "imcode = $&imcode"
echo "imerr = $&imerr"
echo "probe_first_mv = $&first_mv"
echo "probe_last_mv = $&last_mv"
.endc
.end
