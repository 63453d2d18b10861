bunstim classification thresholds through the subtractor, string and comparator

.include $ROOT/spice/bunstim_subtractor.spice

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* Every bisection step is one window of the channel, repeated every 8 us from 1 us.
* Window times count from CHEN (tick 48): MEAS at 2 us, tap selects at 4.5, 5.0 and
* 5.5 us, strobes 250 ns after each, everything off at 6 us. The chain stays off for
* the last 2 us of each period.
VEN pen 0 PWL(0 0 1u 0 1.001u {vdd} 7u {vdd} 7.001u 0 9u 0 r=1u)
VMEAS pmeas 0 PWL(0 0 1u 0 3u 0 3.001u {vdd} 7u {vdd} 7.001u 0 9u 0 r=1u)
VCLK pclk 0 PWL(0 0 1u 0 5.75u 0 5.751u {vdd} 6u {vdd} 6.001u 0 6.25u 0 6.251u {vdd}
+ 6.5u {vdd} 6.501u 0 6.75u 0 6.751u {vdd} 7u {vdd} 7.001u 0 9u 0 r=1u)
VSLOT1 slot1 0 PWL(0 0 1u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 9u 0 r=1u)
VSLOT2 slot2 0 PWL(0 0 1u 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0 9u 0 r=1u)
VSLOT3 slot3 0 PWL(0 0 1u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 9u 0 r=1u)

* TAP SEQUENCES
* The seven windows of threshold k run from 1 us + 56 us (k - 1). Each window takes
* the taps of the binary search for a residual near threshold k: T4 first, T2 or T6
* second, an odd tap third. Threshold k is read at the strobe where the search reads
* it, and the taps after that strobe follow one of the two possible paths.
BT1 pt1 0 V = time < 57u ? v(slot3) : 0
BT2 pt2 0 V = time < 169u ? v(slot2) : 0
BT3 pt3 0 V = time > 57u && time < 169u ? v(slot3) : 0
BT4 pt4 0 V = v(slot1)
BT5 pt5 0 V = time > 169u && time < 337u ? v(slot3) : 0
BT6 pt6 0 V = time > 169u ? v(slot2) : 0
BT7 pt7 0 V = time > 337u ? v(slot3) : 0
XBEN pen 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
XBMEAS pmeas 0 0 vddd vddd meas sky130_fd_sc_hd__buf_2
XBT1 pt1 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_2
XBT2 pt2 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_2
XBT3 pt3 0 0 vddd vddd t3 sky130_fd_sc_hd__buf_2
XBT4 pt4 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_2
XBT5 pt5 0 0 vddd vddd t5 sky130_fd_sc_hd__buf_2
XBT6 pt6 0 0 vddd vddd t6 sky130_fd_sc_hd__buf_2
XBT7 pt7 0 0 vddd vddd t7 sky130_fd_sc_hd__buf_2
XBCLK pclk 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* BIAS
* A bench mirror stands for the DAC's IBOP and IBCMP copies of one unit (5 uA each).
IREF 0 nref 5u
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMOP ibop nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMCMP ibcmp nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2

* ELECTRODE
* VRES sets the residual in series with the 10 nF. It is changed only between windows,
* with MEAS low, and the residual of a step is read just before MEAS rises, so the
* drift of the electrode and its 1 kOhm drop during the window are in the figures.
* Left out: noise, which the transient does not make (its estimate comes from .noise),
* the RET short switch, stood for by the 20 Ohm, and the DAC's bias copies, stood for
* by the bench mirror. The chain is off for 2 us between windows, not 39 us.
RSTIM stim e 1k
VRES e ec dc -75m
CEL ec ret 10n
RRET ret 0 20
.ic v(ec)=0

* CHAIN
XSUB vddm 0 stim ret meas en ibop sub bunstim_subtractor
XLAD vddm 0 en t1 t2 t3 t4 t5 t6 t7 tap mid bunstim_ladder
XCMP vddm 0 tap sub mid clk en meas ibcmp out bunstim_comparator

.control
save v(out) v(e) v(ec) v(ret)
let nominal = (vector(7) - 3) * 25m
compose strobe values 3 2 3 1 3 2 3
let errors = vector(7)
let inside = unitvec(7)
let first = 1u
let period = 8u
let span = 10m
let running = 0
let window = 0
let k = 0

* BISECTION PER THRESHOLD
repeat 7
  let lo = nominal[k] - span
  let hi = nominal[k] + span
  let m = 1
  let highs = 0
  let lows = 0
  repeat 7
    let start = first + window * period

    * residual at rest, just before MEAS
    let pause = start + 1.9u
    delete all
    stop when time > $&pause
    if running = 0
      tran 5n 394u 0 20n
      let running = 1
    else
      resume
    end
    let last = length(time) - 1
    let residual = v(e)[last] - v(ret)[last]

    * decision 200 ns after the strobe that reads threshold k
    let pause = start + 4.95u + (strobe[k] - 1) * 0.5u
    delete all
    stop when time > $&pause
    resume
    let last = length(time) - 1
    if v(out)[last] > 0.9
      let hi = residual
      let highs = highs + 1
    else
      let lo = residual
      let lows = lows + 1
    end

    * next residual, set while MEAS is low
    let pause = start + 6.5u
    delete all
    stop when time > $&pause
    resume
    let target = (lo + hi) / 2
    if m = 7
      if k < 6
        let target = nominal[k + 1]
      end
    end
    let last = length(time) - 1
    let preset = target - (v(ec)[last] - v(ret)[last])
    alter vres dc = $&preset
    let window = window + 1
    let m = m + 1
  end
  let errors[k] = ((lo + hi) / 2 - nominal[k]) * 1000
  if highs = 0
    let inside[k] = 0
  end
  if lows = 0
    let inside[k] = 0
  end
  let k = k + 1
end

* FIGURES
* A threshold whose decisions all fell one way lies outside the span, so it gets no
* figure and the run fails rather than report the span's edge.
let e0 = errors[0]
if inside[0] = 1
  echo "err_m75_mv = $&e0"
else
  echo "thresholds: the -75 mV threshold lies outside the bisection's span"
end
let e1 = errors[1]
if inside[1] = 1
  echo "err_m50_mv = $&e1"
else
  echo "thresholds: the -50 mV threshold lies outside the bisection's span"
end
let e2 = errors[2]
if inside[2] = 1
  echo "err_m25_mv = $&e2"
else
  echo "thresholds: the -25 mV threshold lies outside the bisection's span"
end
let e3 = errors[3]
if inside[3] = 1
  echo "err_0_mv = $&e3"
else
  echo "thresholds: the 0 mV threshold lies outside the bisection's span"
end
let e4 = errors[4]
if inside[4] = 1
  echo "err_p25_mv = $&e4"
else
  echo "thresholds: the +25 mV threshold lies outside the bisection's span"
end
let e5 = errors[5]
if inside[5] = 1
  echo "err_p50_mv = $&e5"
else
  echo "thresholds: the +50 mV threshold lies outside the bisection's span"
end
let e6 = errors[6]
if inside[6] = 1
  echo "err_p75_mv = $&e6"
else
  echo "thresholds: the +75 mV threshold lies outside the bisection's span"
end
.endc
.end
