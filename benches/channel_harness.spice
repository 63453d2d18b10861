* whole-channel harness: supplies, reference, clock, controls and electrode

* The first cathodic steering edge falls on the fifth rising clock edge, at 2.25 us.

* SUPPLIES
* A deck may ramp VHV up from zero over vhv_ramp, and VDDA from vdda_at over vdda_ramp.
.param vhv_ramp=0 vdda_at=0 vdda_ramp=0
VHV vhv 0 pwl(0 {vhv*(vhv_ramp==0)} {max(vhv_ramp,1n)} {vhv})
VDDA vdda 0 pwl(0 {vdd*(vdda_ramp==0)} {max(vdda_at,1n)} {vdd*(vdda_ramp==0)}
+ {max(vdda_at,1n)+max(vdda_ramp,1n)} {vdd})
VDDM vddm 0 {vdd}
VDDD vddd 0 {vdd}

* REFERENCE FROM ITS OWN RAIL
VIRAIL irail 0 3.3
IIREF irail iref 50u

* CLOCK AND CONTROLS
VCLK clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
RCLK clks clk 200
* RST_N pulses low before the first clock edge: the reset edge clears the sequencer,
* and no short closes on a preset electrode. A deck may assert it again at reset_at.
.param reset_at=1 reset_width=1u en_on=0
VRST rst_n 0 pwl(0 {vdd} 50n {vdd} 52n 0 100n 0 102n {vdd}
+ {reset_at} {vdd} {reset_at+2n} 0 {reset_at+reset_width} 0 {reset_at+reset_width+2n} {vdd})
VEN en 0 pwl(0 {vdd*(en_on==0)} {max(en_on,1n)} {vdd*(en_on==0)} {max(en_on,1n)+5n} {vdd}
+ {en_off} {vdd} {en_off+5n} 0)
VCODE2 code2 0 {vdd*floor(code/4)}
VCODE1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VCODE0 code0 0 {vdd*(code-2*floor(code/2))}
VRANGE range 0 {vdd*high_range}
* The impedance-measurement mode stays off unless a deck sets imm.
.param imm=0
VIMM imm 0 {vdd*imm}

XDUT vhv vdda vddm vddd 0 stim ret iref clk rst_n en code2 code1 code0 range
+ q2 q1 q0 spm1 spm0 spi imm imc2 imc1 imc0 imerr bunstim

* ELECTRODE
* A deck may scale the load by load: R times load, C divided by it.
.param load=1
Rel stim e {1k*load}
Cel e ret {10n/load}
.ic v(e)={residual} v(ret)=0
