bunstim comparator drawn against its schematic, outer thresholds in the channel's windows

.include $ROOT/build/netlist/bunstim_comparator_schematic.spice

* XP and XN float after the store, so the tolerance is tightened as in comparator_alone.
.options reltol=1e-4

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* Every bisection step is one window of the channel, repeated every 8 us from 1 us: a
* store from CHEN, MEAS at 2 us, tap selects at 4.5, 5.0 and 5.5 us and a strobe 250 ns
* after each. The outer threshold is read at the third strobe, after two decisions
* that go the same way, as in the binary search.
VEN pen 0 PWL(0 0 1u 0 1.001u {vdd} 7u {vdd} 7.001u 0 9u 0 r=1u)
VMEAS pmeas 0 PWL(0 0 1u 0 3u 0 3.001u {vdd} 7u {vdd} 7.001u 0 9u 0 r=1u)
VCLK pclk 0 PWL(0 0 1u 0 5.75u 0 5.751u {vdd} 6u {vdd} 6.001u 0 6.25u 0 6.251u {vdd}
+ 6.5u {vdd} 6.501u 0 6.75u 0 6.751u {vdd} 7u {vdd} 7.001u 0 9u 0 r=1u)
VSLOT2 slot2 0 PWL(0 0 1u 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0 9u 0 r=1u)
VSLOT3 slot3 0 PWL(0 0 1u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 9u 0 r=1u)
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
* Source impedances of comparator_alone. TAP rests at the centre, then takes the T2 or T6
* level and the outer level. SUB follows MEAS, so it sits at the middle during the
* store as the subtractor's output does, and takes the trial level when MEAS rises.
VMID pmid 0 {vdd/2}
RMID_D pmid mid_d 45k
RMID_S pmid mid_s 45k
VSTEP pstep 0 dc {vdd/6}
BTAP ptap 0 V = vdd / 2 + v(pstep) * (v(slot2) * 2 / 3 + v(slot3)) / vdd
RTAP_D ptap tap_d 42k
CTAP_D tap_d 0 20f
RTAP_S ptap tap_s 42k
CTAP_S tap_s 0 20f
VLEVEL_D plevel_d 0 dc {vdd/2}
VLEVEL_S plevel_s 0 dc {vdd/2}
BSUB_D psub_d 0 V = vdd / 2 + (v(plevel_d) - vdd / 2) * v(pmeas) / vdd
BSUB_S psub_s 0 V = vdd / 2 + (v(plevel_s) - vdd / 2) * v(pmeas) / vdd
RSUB_D psub_d sub_d 35k
LSUB_D psub_d sub_d 7.5m
CSUB_D sub_d 0 0.5p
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
let steps = 10
let span = 20m
let drawn = vector(2)
let schematic = vector(2)
let run = 0
let window = 0
stop when time > 0.9u
tran 2n 200u 0 10n
let supply = v(vddm)[length(time) - 1]

* NEGATIVE THRESHOLD, THEN POSITIVE
repeat 2
  let sign = 1 - 2 * run
  let lo_d = -span
  let hi_d = span
  let lo_s = -span
  let hi_s = span
  repeat $&steps
    let start = 1u + window * 8u
    * trial levels, set while MEAS is low
    let trial_d = (lo_d + hi_d) / 2
    let trial_s = (lo_s + hi_s) / 2
    let level_d = supply / 2 + sign * supply / 6 - 4 * trial_d
    let level_s = supply / 2 + sign * supply / 6 - 4 * trial_s
    alter vlevel_d dc = $&level_d
    alter vlevel_s dc = $&level_s
    * decision 200 ns after the third strobe
    let pause = start + 5.95u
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
    let pause = start + 6.5u
    delete all
    stop when time > $&pause
    resume
    let window = window + 1
  end
  let drawn[run] = (lo_d + hi_d) / 2 * 1000
  let schematic[run] = (lo_s + hi_s) / 2 * 1000
  let run = run + 1
  let step = -supply / 6
  alter vstep dc = $&step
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
