subtractor step settling after MEAS, 75 mV residual

.include $ROOT/spice/bunstim_subtractor.spice

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* EN at 1 us, MEAS 2 us later as in the window, comparator held in reset on the centre tap.
VEN pen 0 PWL(0 0 1u 0 1.001u {vdd})
VMEAS pmeas 0 PWL(0 0 3u 0 3.001u {vdd})
XBEN pen 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
XBMEAS pmeas 0 0 vddd vddd meas sky130_fd_sc_hd__buf_2
XBT4 pen 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_2
XBCLK 0 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* BIAS
IREF 0 nref 5u
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMOP ibop nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMCMP ibcmp nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2

* ELECTRODE
* The 10 nF is raised to 1 uF so that its drift under the chain's draw stays near 2 uV/us at SUB.
RSTIM stim e 1k
VRES e ec dc 75m
CEL ec ret 1u
RRET ret 0 20
.ic v(ec)=0

* CHAIN
XSUB vddm 0 stim ret meas en ibop sub bunstim_subtractor
XLAD vddm 0 en 0 0 0 t4 0 0 0 tap mid bunstim_ladder
XCMP vddm 0 tap sub mid clk en meas ibcmp out bunstim_comparator

.control
save v(sub) v(meas)
tran 2n 9u 0 5n
meas tran t_meas when v(meas)=0.9 rise=1
meas tran sub_before find v(sub) at=2.9u
meas tran sub_final find v(sub) at=9u
let err = abs(v(sub) - sub_final)
meas tran t_in when err=0.3m cross=last
let step_mv = (sub_final - sub_before)*1000
let settle_us = (t_in - t_meas)*1e6
meas tran err_2p2_v find err at=5.2u
let err_2p2_mv = err_2p2_v*1000
echo "step_mv = $&step_mv"
echo "settle_us = $&settle_us"
echo "err_2p2_mv = $&err_2p2_mv"
.endc
.end
