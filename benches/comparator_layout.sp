bunstim comparator drawn against its schematic, outer thresholds by bisection over strobes

.include $ROOT/build/netlist/bunstim_comparator_schematic.spice

.param tap_step = {vdd/6}

* XP and XN float after the store, so the tolerance is tightened as in comparator_alone.
.options reltol=1e-4

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* The window of comparator_alone. Each comparator gets its own kit buffers.
VEN pen 0 PWL(0 0 1u 0 1.001u {vdd})
VMEAS pmeas 0 PWL(0 0 3u 0 3.001u {vdd})
VCLK pclk 0 PULSE(0 {vdd} 5.75u 1n 1n 249n 500n)
XBEN_D pen 0 0 vddd vddd en_d sky130_fd_sc_hd__buf_2
XBMEAS_D pmeas 0 0 vddd vddd meas_d sky130_fd_sc_hd__buf_2
XBCLK_D pclk 0 0 vddd vddd clk_d sky130_fd_sc_hd__buf_2
XBEN_S pen 0 0 vddd vddd en_s sky130_fd_sc_hd__buf_2
XBMEAS_S pmeas 0 0 vddd vddd meas_s sky130_fd_sc_hd__buf_2
XBCLK_S pclk 0 0 vddd vddd clk_s sky130_fd_sc_hd__buf_2

* BIAS
IREF 0 nref 5u
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMCMP_D ib_d nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMCMP_S ib_s nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2

* STRING AND SUBTRACTOR OUTPUT
* Source impedances of comparator_alone, one set for each comparator.
VMID pmid 0 {vdd/2}
RMID_D pmid mid_d 45k
RMID_S pmid mid_s 45k
VTAP ptap 0 PWL(0 {vdd/2} 5.5u {vdd/2} 5.505u {vdd/2 + tap_step})
RTAP_D ptap tap_d 42k
CTAP_D tap_d 0 20f
RTAP_S ptap tap_s 42k
CTAP_S tap_s 0 20f
VSUB_D psub_d 0 dc {vdd/2}
RSUB_D psub_d sub_d 35k
LSUB_D psub_d sub_d 7.5m
CSUB_D sub_d 0 0.5p
VSUB_S psub_s 0 dc {vdd/2}
RSUB_S psub_s sub_s 35k
LSUB_S psub_s sub_s 7.5m
CSUB_S sub_s 0 0.5p

* COMPARATORS
XCMP_D vddm 0 tap_d sub_d mid_d clk_d en_d meas_d ib_d out_d bunstim_comparator
XCMP_S vddm 0 tap_s sub_s mid_s clk_s en_s meas_s ib_s out_s bunstim_comparator_schematic
XBOUT_D out_d 0 0 vddd vddd outb_d sky130_fd_sc_hd__buf_2
XBOUT_S out_s 0 0 vddd vddd outb_s sky130_fd_sc_hd__buf_2

.control
save v(out_d) v(out_s) v(vddm)
let steps = 12
let span = 20m
let drawn = vector(2)
let schematic = vector(2)
let run = 0

* NEGATIVE THRESHOLD, THEN POSITIVE
repeat 2
  delete all
  stop when time > 3.05u
  tran 2n 12u 0 5n
  let supply = v(vddm)[length(time) - 1]
  let sign = 1 - 2 * run
  let lo_d = -span
  let hi_d = span
  let lo_s = -span
  let hi_s = span
  let k = 0
  repeat $&steps
    let trial_d = (lo_d + hi_d) / 2
    let trial_s = (lo_s + hi_s) / 2
    let level_d = supply / 2 + sign * supply / 6 - 4 * trial_d
    let level_s = supply / 2 + sign * supply / 6 - 4 * trial_s
    alter vsub_d dc = $&level_d
    alter vsub_s dc = $&level_s
    let pause = 5.95u + k * 0.5u
    delete all
    stop when time > $&pause
    resume
    let last = length(time) - 1
    if v(out_d)[last] > supply / 2
      let hi_d = trial_d
    else
      let lo_d = trial_d
    end
    if v(out_s)[last] > supply / 2
      let hi_s = trial_s
    else
      let lo_s = trial_s
    end
    let k = k + 1
  end
  let drawn[run] = (lo_d + hi_d) / 2 * 1000
  let schematic[run] = (lo_s + hi_s) / 2 * 1000
  let run = run + 1

  let middle = supply / 2
  alter vsub_d dc = $&middle
  alter vsub_s dc = $&middle
  let step = -supply / 6
  alterparam tap_step = $&step
  reset
end

* FIGURES
let drawn_m75 = drawn[0]
let drawn_p75 = drawn[1]
let schematic_m75 = schematic[0]
let schematic_p75 = schematic[1]
let shift_m75 = drawn[0] - schematic[0]
let shift_p75 = drawn[1] - schematic[1]
echo "err_drawn_m75_mv = $&drawn_m75"
echo "err_schematic_m75_mv = $&schematic_m75"
echo "err_drawn_p75_mv = $&drawn_p75"
echo "err_schematic_p75_mv = $&schematic_p75"
echo "shift_m75_mv = $&shift_m75"
echo "shift_p75_mv = $&shift_p75"
.endc
.end
