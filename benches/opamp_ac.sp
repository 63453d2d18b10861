subtractor op-amp loop gain with its network, electrode and comparator load, in both window states

* SUPPLIES
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* CONTROLS
* EN is held high through a kit buffer, as the sequencer drives it. MEAS and the centre
* tap start high (measure state) and are dropped for the store state.
Ven pen 0 {vdd}
Vmeas pmeas 0 {vdd}
Xben pen 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbmeas pmeas 0 0 vddd vddd meas sky130_fd_sc_hd__buf_2
Xbt4 pmeas 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_2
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
* The comparator waits in reset. With MEAS high its coupling capacitors float as in
* the window. With MEAS low the store switches tie both preamplifier gates and the tap
* to the string centre, so the output drives the whole store capacitor into MID.
Xlad vddm 0 en 0 0 0 t4 0 0 0 tap mid bunstim_ladder
Xcmp vddm 0 tap fb mid clk en meas ibc cmpout bunstim_comparator
CW_OUT fb 0 0.5p
CW_TAP tap 0 50f
CW_MID mid 0 20f

.control
save v(oa) v(fb) i(vinj) v(inn) v(inp)
op
let vout_v = v(fb)
echo "vout_v = $&vout_v"

* MEASURE STATE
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
let pm_measure = 180 + ph_ugf
let ugf_measure_mhz = ugf/1e6
let a0_measure_db = tdb[0]

* STORE STATE
alter vmeas dc = 0
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 100 100meg
let tv = -v(oa)/v(fb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 100meg
let ti = i(vinj)/(1 - i(vinj))
let tv2 = ac3.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac ph_ugf find tph when tdb=0
let pm_store = 180 + ph_ugf
let ugf_store_mhz = ugf/1e6

* FIGURES
let pm_measure = ac2.pm_measure
let ugf_measure_mhz = ac2.ugf_measure_mhz
let a0_measure_db = ac2.a0_measure_db
let pm = pm_measure
if pm_store < pm_measure
  let pm = pm_store
end
echo "pm_measure_deg = $&pm_measure"
echo "pm_store_deg = $&pm_store"
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_measure_mhz"
echo "ugf_store_mhz = $&ugf_store_mhz"
echo "loop_dc_db = $&a0_measure_db"
.endc
.end
