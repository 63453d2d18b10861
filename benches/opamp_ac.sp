subtractor op-amp loop gain with its network, electrode and comparator load

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* MEAS and EN are held high through kit buffers, as the sequencer drives them.
Vctl ctl 0 {vdd}
Xbmeas ctl 0 0 vddd vddd meas sky130_fd_sc_hd__buf_2
Xben ctl 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbclk 0 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* BIAS
* The sinks stand for the DAC's IBOP and IBCMP copies of one unit.
IIB ib 0 dc 5u
IIBC ibc 0 dc 5u

* ELECTRODE
* RET is tied down as its short switch holds it in the window. The inductor sets
* the residual to 0 V at DC and is open at the loop's frequencies.
Rel stim e 1k
Cel e ret 10n
Lel e ret 1k
Rret ret 0 20

* SUBTRACTOR, LOOP BROKEN AT THE OP-AMP OUTPUT
Xnet vddm 0 stim ret meas en inp inn fb bunstim_diffnet
Xamp vddm 0 inp inn oa ib en bunstim_opamp
Vinj fb oa dc 0 ac 1
Iinj 0 fb dc 0 ac 0

* OUTPUT LOAD
* The comparator waits in reset with the middle tap on its other input and on its
* centre input. MEAS is high, so its coupling capacitors float as in the window.
Vtap tap 0 {vdd/2}
Xcmp vddm 0 tap fb tap clk en meas ibc cmpout bunstim_comparator
CW_OUT fb 0 0.5p

.control
save v(oa) v(fb) i(vinj) v(inn) v(inp)
op
let vout_v = v(fb)
echo "vout_v = $&vout_v"

* Middlebrook's two injections, voltage then current
ac dec 40 100 100meg
let tv = -v(oa)/v(fb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 100meg
let ti = i(vinj)/(1 - i(vinj))
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac ph_ugf find tph when tdb=0
let pm = 180 + ph_ugf
let ugf_mhz = ugf/1e6
let a0_db = tdb[0]
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&a0_db"
.endc
.end
