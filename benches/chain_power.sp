bunstim measurement chain power through one window

.include $ROOT/spice/bunstim_subtractor.spice

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* Tick 46 starts at 0, so tick n starts at (n - 46) * 500 ns. A +35 mV residual
* takes the taps T4, T6 and T5 in ticks 57 to 59.
VEN pen 0 PWL(0 0 1u 0 1.001u {vdd} 7u {vdd} 7.001u 0)
VMEAS pmeas 0 PWL(0 0 3u 0 3.001u {vdd} 7u {vdd} 7.001u 0)
VT4 pt4 0 PWL(0 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0)
VT6 pt6 0 PWL(0 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0)
VT5 pt5 0 PWL(0 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0)
VCLK pclk 0 PWL(0 0 5.75u 0 5.751u {vdd} 6u {vdd} 6.001u 0 6.25u 0 6.251u {vdd}
+ 6.5u {vdd} 6.501u 0 6.75u 0 6.751u {vdd} 7u {vdd} 7.001u 0)
XBEN pen 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
XBMEAS pmeas 0 0 vddd vddd meas sky130_fd_sc_hd__buf_2
XBT4 pt4 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_2
XBT5 pt5 0 0 vddd vddd t5 sky130_fd_sc_hd__buf_2
XBT6 pt6 0 0 vddd vddd t6 sky130_fd_sc_hd__buf_2
XBCLK pclk 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* BIAS
* A bench mirror stands for the DAC's IBOP and IBCMP copies of one unit (5 uA each).
* Its reference is not on VDDM, but the copies draw their current through VDDM.
IREF 0 nref 5u
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMOP ibop nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
XMCMP ibcmp nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2

* ELECTRODE
* RET is held by 20 Ohm as its short switch holds it in the window.
RSTIM stim e 1k
CEL e ret 10n
RRET ret 0 20
.ic v(e)=35m

* CHAIN
XSUB vddm 0 stim ret meas en ibop sub bunstim_subtractor
XLAD vddm 0 en 0 0 0 t4 t5 t6 0 tap mid bunstim_ladder
XCMP vddm 0 tap sub mid clk en meas ibcmp out bunstim_comparator

.control
save v(vddm) i(vddm) v(out)
tran 2n 8u

* POWER OVER TICKS 48 TO 59
let pdd = -v(vddm) * i(vddm)
meas tran pavg avg pdd from=1u to=7u
let p_active_uw = pavg * 1e6
echo "p_active_uw = $&p_active_uw"

* DECISIONS AT THE RISING EDGES
meas tran q2 find v(out) at=5.99u
meas tran q1 find v(out) at=6.49u
meas tran q0 find v(out) at=6.99u
let code = 4 * (q2 gt 0.9) + 2 * (q1 gt 0.9) + (q0 gt 0.9)
echo "code = $&code"
.endc
.end
