bunstim classification thresholds through the subtractor, string and comparator

.include $ROOT/spice/bunstim_subtractor.spice

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* Each tap gets nine 1.5 us slots. The comparator is strobed in every slot, and the
* decisions of slots 1 to 8 drive the search.
VEN pen 0 PWL(0 0 200n 0 201n {vdd})
VMEAS pmeas 0 PWL(0 0 1u 0 1.001u {vdd})
VT1 pt1 0 PWL(0 0 3u 0 3.001u {vdd} 16.5u {vdd} 16.501u 0)
VT2 pt2 0 PWL(0 0 16.5u 0 16.501u {vdd} 30u {vdd} 30.001u 0)
VT3 pt3 0 PWL(0 0 30u 0 30.001u {vdd} 43.5u {vdd} 43.501u 0)
VT4 pt4 0 PWL(0 0 43.5u 0 43.501u {vdd} 57u {vdd} 57.001u 0)
VT5 pt5 0 PWL(0 0 57u 0 57.001u {vdd} 70.5u {vdd} 70.501u 0)
VT6 pt6 0 PWL(0 0 70.5u 0 70.501u {vdd} 84u {vdd} 84.001u 0)
VT7 pt7 0 PWL(0 0 84u 0 84.001u {vdd} 97.5u {vdd} 97.501u 0)
VCLK pclk 0 PULSE(0 {vdd} 4.1u 1n 1n 250n 1.5u)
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
* VRES sets the residual in series with the 10 nF, which starts empty. MEAS stays
* high for the whole search, so the subtractor drains the 10 nF by about 9 mV.
* VRES is preset against that drift and the search reads V(E) - V(RET) at every
* strobe. The 1 kOhm drop is in the figures, but the 0.4 mV drift of a real window
* is not.
RSTIM stim e 1k
VRES e ec dc -75m
CEL ec ret 10n
RRET ret 0 20
.ic v(ec)=0

* CHAIN
XSUB vddm 0 stim ret meas en ibop sub bunstim_subtractor
XLAD vddm 0 en t1 t2 t3 t4 t5 t6 t7 tap bunstim_ladder
XCMP vddm 0 tap sub clk en ibcmp out bunstim_comparator

.control
save v(out) v(e) v(ec) v(ret)
let nominal = (vector(7) - 3) * 25m
let errors = vector(7)
let start = 3u
let slot = 1.5u
let span = 20m
let running = 0
let k = 0

* BISECTION PER TAP
* A decision bounds the search at the residual actually present, so the drift of
* the electrode between strobes costs no resolution.
repeat 7
  let lo = nominal[k] - span
  let hi = nominal[k] + span
  let m = 1
  repeat 8
    let pause = start + (9 * k + m) * slot + 1.4u
    delete all
    stop when time > $&pause
    if running = 0
      tran 2n 98u
      let running = 1
    else
      resume
    end
    let last = length(time) - 1
    let residual = v(e)[last] - v(ret)[last]
    if v(out)[last] > 0.9
      let hi = residual
    else
      let lo = residual
    end

    let target = (lo + hi) / 2
    if m = 8
      if k < 6
        let target = nominal[k + 1]
      end
    end
    let preset = target - (v(ec)[last] - v(ret)[last])
    alter vres dc = $&preset
    let m = m + 1
  end
  let errors[k] = ((lo + hi) / 2 - nominal[k]) * 1000
  let k = k + 1
end

* FIGURES
let e0 = errors[0]
let e1 = errors[1]
let e2 = errors[2]
let e3 = errors[3]
let e4 = errors[4]
let e5 = errors[5]
let e6 = errors[6]
echo "err_m75_mv = $&e0"
echo "err_m50_mv = $&e1"
echo "err_m25_mv = $&e2"
echo "err_0_mv = $&e3"
echo "err_p25_mv = $&e4"
echo "err_p50_mv = $&e5"
echo "err_p75_mv = $&e6"
.endc
.end
