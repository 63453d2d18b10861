bunstim comparator alone with its offset store, outer thresholds by bisection over strobes

.param tap_step = {vdd/6}

* XP and XN float after the store, and at the configuration's reltol of 1e-3 their
* charge drifts by up to 0.15 mV at the electrode. Tighter tolerances gave the same
* threshold at 1e-4 and 1e-5.
.options reltol=1e-4

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* Window times as in the channel, counted from CHEN at 1 us: MEAS at 2 us, the tap
* select at 4.5 us and the first strobe 250 ns after it. The bisection then goes on
* with one strobe every 500 ns on the same store.
VEN pen 0 PWL(0 0 1u 0 1.001u {vdd})
VMEAS pmeas 0 PWL(0 0 3u 0 3.001u {vdd})
VCLK pclk 0 PULSE(0 {vdd} 5.75u 1n 1n 249n 500n)
XBEN pen 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
XBMEAS pmeas 0 0 vddd vddd meas sky130_fd_sc_hd__buf_2
XBCLK pclk 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* BIAS
* A bench mirror stands for the DAC's IBCMP copy of one unit (5 uA).
IREF 0 nref 5u
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMCMP ibcmp nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2

* STRING
* MID is the centre of the 18-segment string behind its 45 kOhm. TAP rests at the
* centre until the select edge, then takes the outer tap behind the string's 40 kOhm
* and about 2 kOhm of select switch, with the ladder's 20 fF of drains and route.
VMID pmid 0 {vdd/2}
RMID pmid mid 45k
VTAP ptap 0 PWL(0 {vdd/2} 5.5u {vdd/2} 5.505u {vdd/2 + tap_step})
RTAP ptap tap 42k
CTAP tap 0 20f

* SUBTRACTOR OUTPUT
* The op-amp's closed-loop output impedance in the window rises from about 0.6 kOhm
* at 10 kHz to 35 kOhm at 1 MHz (tt, AC run of the subtractor with this load). The
* R-L pair follows it, and the route's 0.5 pF sits on SUB as in the subtractor.
VSUB psub 0 dc {vdd/2}
RSUB psub sub 35k
LSUB psub sub 7.5m
CSUB sub 0 0.5p

* COMPARATOR
* OUT drives a kit buffer, as the sequencer's input.
XCMP vddm 0 tap sub mid clk en meas ibcmp out bunstim_comparator
XBOUT out 0 0 vddd vddd outb sky130_fd_sc_hd__buf_2

.control
save v(out) v(vddm)
let steps = 12
let span = 20m
let errors = vector(2)
let run = 0

* NEGATIVE THRESHOLD, THEN POSITIVE
repeat 2
  * store, then SUB set once the store has opened
  delete all
  stop when time > 3.05u
  tran 2n 12u 0 5n
  let supply = v(vddm)[length(time) - 1]
  let sign = 1 - 2 * run
  let lo = -span
  let hi = span
  let k = 0
  repeat $&steps
    * SUB for a residual at the ideal threshold plus the trial error
    let trial = (lo + hi) / 2
    let level = supply / 2 + sign * supply / 6 - 4 * trial
    alter vsub dc = $&level
    let pause = 5.95u + k * 0.5u
    delete all
    stop when time > $&pause
    resume
    if v(out)[length(time) - 1] > supply / 2
      let hi = trial
    else
      let lo = trial
    end
    let k = k + 1
  end
  let errors[run] = (lo + hi) / 2 * 1000
  let run = run + 1

  * the positive tap for the second pass
  let middle = supply / 2
  alter vsub dc = $&middle
  let step = -supply / 6
  alterparam tap_step = $&step
  reset
end

* FIGURES
let negative = errors[0]
let positive = errors[1]
echo "err_mv = $&negative"
echo "err_p75_mv = $&positive"
.endc
.end
