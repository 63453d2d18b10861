* array_fs: full scale of the bit groups, the array alone, high range
* 0.396 V is the cascode source (CS) in dac_high at tt, code 111, VHV 4.5 V, on the schematic.
.param vcs=0.396

* REFERENCE
* 50 uA into the reference cells from a source on VDDA with 20 MOhm of its own; the gate
* line joins the diode node through 1 kOhm, as the DAC's always-on switch does.
VDDA rail 0 {vdd}
IREF rail dref 50u
RIREF dref 0 20meg
RDIODE dref g 1k

* DRAINS
VD0 d0 0 {vcs}
VD1 d1 0 {vcs}
VD2 d2 0 {vcs}
VDRL drl 0 {vcs}
VDOR dor 0 {vcs}
VDPM dpm 0 {vcs}

XARR 0 g dref drl d0 d1 d2 dor dpm bunstim_array

.control
op
let i_fs = -1e3 * (i(vd0) + i(vd1) + i(vd2))
let i_b2 = -1e3 * i(vd2)
let v_g = v(g)
echo "i_fs_ma = $&i_fs"
echo "i_b2_ma = $&i_b2"
echo "v_gate_v = $&v_g"
.endc

.end
