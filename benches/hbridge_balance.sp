* hbridge_balance: one low-range pulse at code 001 through the drawn output stage and its schematic
.include $ROOT/build/netlist/bunstim_hbridge_schematic.spice

* SUPPLIES
VHV vhv 0 {vhv}
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VRAIL rail 0 3.3

* SINK
* Stands for the DAC and array: ten of the array's W = 4, L = 2 units mirror the bench's
* 50 uA under a copy of the DAC's reference cascode, ten more are steered onto CS by a
* copy of the DAC's bit 0 switch, and one more feeds IBCAS through the bias-enable
* cascode. Each bridge has its own sink, electrode and control buffers.
.subckt hbridge_sink cs ibcas vcg steer ben vdda rail
IREF rail g 50u
XMRS g vdda rs 0 sky130_fd_pr__nfet_g5v0d10v5 W=14 L=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207
XMRC rs vcg dref 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181
XR0 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR8 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR9 dref g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO2 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO3 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO4 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO5 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO6 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO7 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO8 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO9 dout g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW cs steer dout 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363
XC0 dcp g 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCPC ibcas ben dcp 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* CONTROLS
* The timing of the balance benches' pulse, with the steering switch driven directly.
VP_STEER p_steer 0 PWL(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0 17u 0 17.001u {vdd} 27u {vdd} 27.001u 0)
VP_TOPR p_topr 0 PWL(0 0 2u 0 2.001u {vdd} 12.5u {vdd} 12.501u 0)
VP_BOTS p_bots 0 PWL(0 0 1.5u 0 1.501u {vdd} 12.5u {vdd} 12.501u 0)
VP_TOPS p_tops 0 PWL(0 0 17u 0 17.001u {vdd} 27.5u {vdd} 27.501u 0)
VP_BOTR p_botr 0 PWL(0 0 16.5u 0 16.501u {vdd} 27.5u {vdd} 27.501u 0)
VP_SHS p_shs 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VP_SHR p_shr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 28u 0 28.001u {vdd})
VP_BEN p_ben 0 PWL(0 0 0.5u 0 0.501u {vdd})

* DRAWN BRIDGE
XBD_STEER p_steer 0 0 vddd vddd steer_d sky130_fd_sc_hd__buf_2
XBD_TOPS p_tops 0 0 vddd vddd tops_d sky130_fd_sc_hd__buf_2
XBD_TOPR p_topr 0 0 vddd vddd topr_d sky130_fd_sc_hd__buf_2
XBD_BOTS p_bots 0 0 vddd vddd bots_d sky130_fd_sc_hd__buf_2
XBD_BOTR p_botr 0 0 vddd vddd botr_d sky130_fd_sc_hd__buf_2
XBD_SHS p_shs 0 0 vddd vddd shs_d sky130_fd_sc_hd__buf_2
XBD_SHR p_shr 0 0 vddd vddd shr_d sky130_fd_sc_hd__buf_2
XBD_BEN p_ben 0 0 vddd vddd ben_d sky130_fd_sc_hd__buf_2
XD vhv vdda 0 stim_d ret_d cs_d ibcas_d tops_d topr_d bots_d botr_d shs_d shr_d vcg_d ben_d bunstim_hbridge
XSD cs_d ibcas_d vcg_d steer_d ben_d vdda rail hbridge_sink
RLOAD_D stim_d e_d 1k
CLOAD_D e_d ret_d 10n

* SCHEMATIC BRIDGE
XBS_STEER p_steer 0 0 vddd vddd steer_s sky130_fd_sc_hd__buf_2
XBS_TOPS p_tops 0 0 vddd vddd tops_s sky130_fd_sc_hd__buf_2
XBS_TOPR p_topr 0 0 vddd vddd topr_s sky130_fd_sc_hd__buf_2
XBS_BOTS p_bots 0 0 vddd vddd bots_s sky130_fd_sc_hd__buf_2
XBS_BOTR p_botr 0 0 vddd vddd botr_s sky130_fd_sc_hd__buf_2
XBS_SHS p_shs 0 0 vddd vddd shs_s sky130_fd_sc_hd__buf_2
XBS_SHR p_shr 0 0 vddd vddd shr_s sky130_fd_sc_hd__buf_2
XBS_BEN p_ben 0 0 vddd vddd ben_s sky130_fd_sc_hd__buf_2
XS vhv vdda 0 stim_s ret_s cs_s ibcas_s tops_s topr_s bots_s botr_s shs_s shr_s vcg_s ben_s bunstim_hbridge_schematic
XSS cs_s ibcas_s vcg_s steer_s ben_s vdda rail hbridge_sink
RLOAD_S stim_s e_s 1k
CLOAD_S e_s ret_s 10n

* ELECTRODE CAPACITANCE
* Two more copies stand idle between trains (bias enable low, every switch open) with
* both electrodes held at half of VHV, and .ac at 1 MHz reads each electrode's
* capacitance from its source's current.
XBI_LOW 0 0 0 vddd vddd idle_low sky130_fd_sc_hd__buf_2
XID vhv vdda 0 stim_di ret_di 0 ibcas_di idle_low idle_low idle_low idle_low idle_low idle_low vcg_di idle_low bunstim_hbridge
XIS vhv vdda 0 stim_si ret_si 0 ibcas_si idle_low idle_low idle_low idle_low idle_low idle_low vcg_si idle_low bunstim_hbridge_schematic
VC_STIM_D stim_di 0 dc {vhv/2} ac 1
VC_RET_D ret_di 0 dc {vhv/2} ac 1
VC_STIM_S stim_si 0 dc {vhv/2} ac 1
VC_RET_S ret_si 0 dc {vhv/2} ac 1

.save v(e_d) v(ret_d) v(e_s) v(ret_s) i(vc_stim_d) i(vc_ret_d) i(vc_stim_s) i(vc_ret_s)

.control
tran 10n 30u 0 50n
let vc_d = v(e_d) - v(ret_d)
let vc_s = v(e_s) - v(ret_s)
meas tran before_d find vc_d at=1.45u
meas tran gap_d find vc_d at=14u
meas tran after_d find vc_d at=29.5u
meas tran before_s find vc_s at=1.45u
meas tran gap_s find vc_s at=14u
meas tran after_s find vc_s at=29.5u
let mismatch = 100 * (after_d - before_d) / (before_d - gap_d)
let mismatch_schematic = 100 * (after_s - before_s) / (before_s - gap_s)
let q_drawn = 1e4 * (after_d - before_d)
let q_schematic = 1e4 * (after_s - before_s)
let dq = q_drawn - q_schematic
echo "mismatch_pct = $&mismatch"
echo "mismatch_schematic_pct = $&mismatch_schematic"
echo "q_net_drawn_pc = $&q_drawn"
echo "q_net_schematic_pc = $&q_schematic"
echo "dq_layout_pc = $&dq"

ac lin 1 1meg 1meg
let scale = -1e15 / (2 * pi * 1e6)
let c_stim_d = scale * imag(i(vc_stim_d))
let c_ret_d = scale * imag(i(vc_ret_d))
let c_stim_s = scale * imag(i(vc_stim_s))
let c_ret_s = scale * imag(i(vc_ret_s))
let c_diff_d = c_stim_d - c_ret_d
let c_diff_s = c_stim_s - c_ret_s
let c_added = c_stim_d - c_stim_s
echo "cstim_drawn_ff = $&c_stim_d"
echo "cstim_schematic_ff = $&c_stim_s"
echo "cstim_layout_ff = $&c_added"
echo "cstim_minus_cret_ff = $&c_diff_d"
echo "cstim_minus_cret_schematic_ff = $&c_diff_s"
.endc

.end
