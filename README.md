# bunstim

bunstim is a biphasic current stimulator channel with hybrid charge balancing for an implantable facial-nerve stimulator, delivered as SKY130 IP. An H-bridge on 4.5 to 5.5 V drives the working electrode (STIM) against the return electrode (RET) with a binary-weighted current DAC of 1.4 mA or 350 uA full scale. After every pulse a subtractor, a threshold string and a comparator on 1.8 V measure the voltage left on the electrode, and a SystemVerilog sequencer removes it by electrode shorting, offset regulation or pulse modulation. In the impedance-measurement mode a 20 uA probe (bunstim_probe) measures the electrode before a train, and the sequencer limits the code to the largest that keeps the sink in compliance on that electrode.

```
             VHV                                     VDDM
              |                                        |
   TOPS/TOPR  +--------------------+     STIM   +-----------------+   SUB   +------------+
   BOTS/BOTR -| bunstim_hbridge    |---+--------| bunstim_        |-------->| bunstim_   |--> COMP
   SHS/SHR    | top, bottom, short |   |  RET   | subtractor      |         | comparator |
              | switches, cascode  |---|--+-----| (opamp, diffnet)| TAP,MID |            |<-- CCLK
              +---------+----------+   |  |     +-----------------+  +----->|            |
                        | CS, VCG      | 1k 10n                      |      +------------+
              +---------+----------+   |  |                  +-------+------+
  ST0..STPM  -| bunstim_dac        |   +--+ electrode        | bunstim_     |<-- T1..T7
  RANGE      -| bunstim_array      |<-- IREF (50 uA)         | ladder       |
              +--------------------+                         +--------------+
                        ^                                            ^
                        +---------------- bunstim_seq ---------------+
                              (Verilator through d_cosim, kit buffers on VDDD)
                              CLK, RST_N, EN, CODE[2:0], RANGE, IMM in
                              Q[2:0], SPM1, SPM0, SPI, IMCODE[2:0], IMERR out
   bunstim_probe (VDDM): 20 uA copy of the array gate into STIM while PRB is high
```

## Results

Three blocks are drawn and extracted, capacitance only: the DAC and sink unit array (bunstim_array), the output stage (bunstim_hbridge) and the comparator (bunstim_comparator). Every channel row runs on their extractions, and the other blocks are simulated from their schematics with junction areas and estimated wire loads. Unless a row says otherwise a figure is the worst over tt, ss_cold and ff_hot in one whole CI run (`.ci/run`, exit 0 in 1826 s) on a clean clone of commit a29ef7b in a folder whose path has capitals, read from `build/signoff/NAME/spec/table.md`. All four configurations ended in SIGNOFF PASS in that run, and the pending list was empty. The datasheet (`doc/datasheet.md`) is written by `make datasheet` from the same run. Later commits change only documents and comments. The corners are tt (27 C, 1.8 V, VHV 5 V), ss_cold (0 C, 1.71 V, VHV 4.5 V) and ff_hot (70 C, 1.89 V, VHV 5.5 V).

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| High-range full scale, code 111, VHV 4.5 V | 1.33 to 1.47 mA | 1.3924 to 1.3937 mA | dac_high | met |
| High-range full scale under mismatch, 20 samples at tt (own row) | 1.33 to 1.47 mA | 1.3836 to 1.4156 mA | dac_high | met |
| High-range droop over the phase | under 2% | 0.29% (ff_hot) | dac_high | met |
| Low-range full scale, code 111 | 332.5 to 367.5 uA | 354.3 to 363.1 uA | dac_low | met |
| Offset-regulation and pulse-modulation currents, code 000, high range (own rows) | 75 and 80 uA within 10% | 76.1 to 76.9 and 81.2 to 82.0 uA | dac_adjust | met |
| The same in the low range (own rows) | 18.75 and 20 uA within 10% | 19.27 to 19.74 and 20.55 to 21.05 uA | dac_adjust | met |
| Charge mismatch, high range, code 111, 20 mismatch samples | within 1% | 0.15 to 0.20% | balance, every corner | met |
| Charge mismatch, high range, code 111, no mismatch (own row, aimed at by a fault) | within 1% | 0.16 to 0.19% | balance, every corner | met |
| Charge mismatch, low range, code 001, 20 mismatch samples (own row) | within 1% | -0.22 to -0.14% | balance_low, every corner | met |
| Threshold error, three sigma of 30 mismatch samples, at tt | 8 mV | +2.68 mV (at +75 mV), -2.23 mV (at -75 mV) | thresholds | met, and the 5 mV stretch too |
| Threshold error at ss_cold and ff_hot, 30 mismatch samples (own rows) | 8 mV | +6.83 mV at +75 mV and -6.67 mV at -75 mV (ff_hot), +5.72 and -3.56 mV at the outer two at ss_cold, the other five within 5.6 mV | thresholds | met |
| Codes for -65, -10, +35 and +85 mV | 001, 011, 101, 111 | 001, 011, 101, 111 at every corner | classify | met |
| Largest charge left after a cycle, three pulses from 0 mV | 100 pC | 11.2 pC at tt, 12.5 pC at ss_cold | channel | met |
| Residual after three cycles from +85 mV | within 25 mV | 1.94 mV (ss_cold) | converge_p85 | met |
| Residual after three cycles from -65 mV | within 25 mV | -0.95 mV (tt) | converge_m65 | met |
| Measurement-chain power while active, tt | 80 uW | 65.7 uW | chain_power | met |
| Op-amp phase margin with its load, measure and store states | 60 degrees | 65.1 degrees (ff_hot, store state) | opamp_ac | met |
| Model against transistors, worst of three whole-channel cycles outside the fit, residual read at the latch | 3 mV | 0.309 to 0.418 mV (0.418 at ss_cold, code 111 at 1.4 times the load) | model | met |
| Current with EN low after a train (stretch) | 5 uA | 0.0011 to 0.73 uA (0.73 at ff_hot) | idle | met, gates nothing |
| Sequencer testbench failures and unknowns after reset | 0 | 0 and 0 | logic | met |
| Routed sequencer: setup slack (slow), hold slack (fast), routing violations | 0, 0, 0 | 147.50 ns, 0.205 ns, 0 | flow | met |
| Band and code in use after the probe at 0.2, 1 and 2.6 times the nominal load, high range, CODE 111 (own rows, exact) | 100 and 111, 101 and 111, 111 and 011 | the same at every corner | imm_probe | met |
| Residual after three cycles at 2.6 times the load, mode on, from +85 and -65 mV placed after the probe (own rows) | within 25 mV | +0.95 mV and +0.37 mV (ff_hot) | imm_p85, imm_m65 | met |
| Array alone, three bit groups, 50 uA into the reference | 1.33 to 1.47 mA | 1.3608 to 1.3700 mA | array_fs, bunstim_array | met |
| Output stage alone, low range, code 001 | within 1% | -0.137 to -0.081% | hbridge_balance, bunstim_hbridge | met |
| Output stage drawn minus schematic, net charge of that pulse (own row) | within 1 pC | -0.047 to +0.086 pC | hbridge_balance, bunstim_hbridge | met |
| Comparator alone with its store, 30 mismatch samples at tt | 8 mV | -1.26 to +1.10 mV | comparator_alone, bunstim_comparator | met |
| Comparator alone at ss_cold and ff_hot, 30 mismatch samples (own row) | 8 mV | -1.48 to +1.31 mV (ff_hot) | comparator_alone, bunstim_comparator | met |
| Comparator drawn minus schematic, outer thresholds, ss_cold and ff_hot (own rows) | within 0.3 mV | -0.068 mV at -75 mV, +0.010 mV at +75 mV (ff_hot) | comparator_layout, bunstim_comparator | met |
| Layouts: DRC (KLayout deck and Magic), LVS | clean, match | no violation and a match for each of the three blocks | bunstim_array, bunstim_hbridge, bunstim_comparator | met |

The threshold string is centred on the current that the difference network draws through STIM during the window. That current drops about 0.9 mV across the electrode's 1 kOhm and moves the 10 nF by about 0.35 mV before the strobe, so every threshold read about 1.3 mV low. MID now sits 4.5 mV above the T4 tap, which moves every threshold up by 1.2 mV at the electrode (`doc/notes/threshold-centring.md`). The centring is exact only at the nominal load: at R times k and C divided by k the common error is about 1.2 - 1.3 k mV at tt. With the drawn comparator the -75 mV threshold at ff_hot now reads -6.67 mV, against -7.40 mV on the schematic comparator before the centring, and the +75 mV threshold there reads +6.83 mV. The outer thresholds still move 3.75 mV with a 5% supply because the string is ratiometric (`doc/notes/threshold-m75-ff-hot.md`).

The op-amp's zero-nulling resistor was lengthened from 80 to 120 um, because the store state, in which the subtractor output drives the whole 1 pF store capacitor into MID, read 60.1 degrees at ff_hot (`doc/notes/opamp-store-state.md`). Its step still settles to 0.1% within 2 us of MEAS at every corner (record subtractor_settle, `doc/notes/subtractor-settling.md`).

Between trains the sequencer's bias enable (BEN) turns off the two 5 uA copies that feed the cascode-gate stack from VHV, and the gate is held from VDDA with no current. BEN rises three ticks before the first cathodic edge, so the gate has settled when the sink steers in (`doc/notes/cascode-bias-enable.md`). The chain stores its own offset at the start of every window, with its inputs held at VSS, on two coupling capacitors ahead of the comparator's preamplifier.

Full scale is held by a replica of the output path in the reference branch. The reference cells' drains run through their own cascode, on the shared cascode's gate, and a steering switch held on from VDDA, so they sit near the output cells' drains at every corner (`doc/notes/reference-drain-voltage.md`). Two diode-connected devices clamp IREF to about 1.5 V while VDDA is absent (`doc/notes/iref-clamp.md`). The array alone reads about 2% lower than the channel, because its bench diode-connects the reference as its locked row describes, with the reference drains near 0.69 V.

![Electrode current and voltage over three pulses at tt](doc/datasheet_electrode.png)

The plot is drawn by `make datasheet` from the channel bench at tt in the CI run (three blocks extracted), and `make typ` draws the same plot into `build/typ/`. In each cycle the cathodic phase, the gap and the anodic phase are followed by the window in which RET is grounded and the residual is read, and then by the action that the code selects. From 0 mV every window latches code 100 and shorts the electrode.

### Impedance-measurement mode

At code 111 the sink leaves compliance from about 1.6 times the nominal load (`doc/notes/load-compliance.md`). With IMM high when EN rises, the sequencer first measures the electrode. Both shorts are held closed until they have been closed for 160 ticks, the chain stores its offset, and bunstim_probe then sources 20 uA into STIM for 23 ticks with the RET short closed and the subtractor connected. The window's three decisions fall in the probe's ticks 20 to 22, with the probe still flowing, so the chain reads 20 uA times R + T / C, the impedance that sets the cathodic phase's compliance. The band is latched onto Q[2:0] and held for the train, both shorts close for 100 ticks, and the train starts. Each time CODE and RANGE are sampled, the code in use (IMCODE) is the smaller of CODE and the band's limit for RANGE (`doc/notes/impedance-probe-sequence.md`).

| Band | Probe voltage | Limit, high range | Limit, low range |
|---|---|---|---|
| 000 to 011 | below 0 mV | 000, IMERR high | 000, IMERR high |
| 100 | 0 to 25 mV | 111 | 111 |
| 101 | 25 to 50 mV | 111 | 111 |
| 110 | 50 to 75 mV | 100 | 111 |
| 111 | above 75 mV | 011 | 111 |

In bands 110 and 111 offset regulation replaces pulse modulation (10 ticks), and the regulations of codes 001, 010, 101 and 110 last 6 ticks in band 110 and 4 in band 111, because the adjustment charges are sized for 10 nF. With IMM low the sequencer is unchanged: its testbench runs the sequencer before the mode beside the new one and compares every shared output at every clock and reset edge.

bunstim_probe is a 20 uA copy of the array gate G on VDDM. Four array-size units (5 uA each in the high range) or sixteen (1.25 uA each in the low range) feed a 1:1 PMOS mirror of W/L = 8/2 um, whose output is switched into STIM by an nfet_g5v0d10v5, so its drain blocks VHV and its gate is driven from VDDM. The mirror is off while PRB or CHEN is low. The record probe_cell (schematic, one run a corner) gave 20.15 to 20.31 uA into 0 V in the high range and 20.12 to 20.52 uA in the low range, 0.03 uA less at 150 mV, and at most 92 pA of leakage from STIM at 5.5 V (ff_hot), 4 fC a cycle, and the same figures again on the tree of c7a9ef6. With the mode off the channel at tt leaves 11.174 pC against 11.164 pC without the probe, the difference being the switch's drain capacitance on STIM. The probe adds sixteen unit gates to G. With bunstim_probe added to the tt deck of dac_high from the CI run of a29ef7b (run by hand with the kit's spinit), full scale stays at 1.39237 mA and the droop moves from 0.29006 to 0.29013%.

| Probe at the load (imm_probe, CI run) | tt | ss_cold | ff_hot | Band and code, every corner | Model at tt: reading, band and code |
|---|---|---|---|---|---|
| 0.2 times (200 Ohm, 50 nF) | 8.53 to 8.95 mV | 8.46 to 8.88 mV | 8.65 to 9.07 mV | 100, 111 | 8.6 to 9.0 mV, 100, 111 |
| 1 time (1 kOhm, 10 nF) | 42.34 to 44.42 mV | 42.01 to 44.08 mV | 42.87 to 44.97 mV | 101, 111 | 42.7 to 44.8 mV, 101, 111 |
| 2.6 times (2.6 kOhm, 3.85 nF) | 108.47 to 113.73 mV | 107.78 to 113.02 mV | 109.63 to 114.94 mV | 111, 011 | 110.4 to 115.9 mV, 111, 011 |

The readings are at the first and the last strobe. The model's band and code agree with the transistors at all three loads and at every corner (model figures from the model's probe with the parameters of the model bench, run while the mode was built, not in the CI run). At 0.2 times the load the probe reads 8.5 mV against the 0 mV threshold, whose three-sigma spread in the thresholds rows is within 2.5 mV at every corner, so a sound small electrode is not expected to raise IMERR.

imm_p85 and imm_m65 run the probe on 2.6 times the load at high range and CODE 111, place +85 or -65 mV on the electrode with a bench charge pulse in the first cathodic phase after the probe's short, and read the residual after three cycles. From +85 mV the windows latch 111, 011 and 100 and leave 0.74, 0.79 and 0.95 mV at tt, ss_cold and ff_hot. From -65 mV they latch 001, 011 and 100 (011 in the third at ss_cold) and leave 0.03 to 0.37 mV.

### Model

`model/bunstim_model.py` steps the channel one cycle at a time. Each effect is one function with its equation: the DAC's current for the code and range, the sink's compliance against the voltage that the load needs, the phase mismatch as a fixed charge and a share, the chain's draw through STIM during the window, the thresholds of the string through the subtractor's gain with the preamplifier's offset over its gain, the classification noise, the three actions, and the mode (the probe, the band, the code in use and the shortened regulations). Its parameters come from the `model` bench (`model/model_bench.py`), which runs the blocks at the same corner through signoff's netlists (the three drawn blocks extracted): DC runs of the output stage for the currents of every code and the compliance curves, short pulses of the output stage for the mismatch and the adjustment charges, DC runs of the chain for the taps, the gain and the probe current, and .noise runs of the subtractor, the preamplifier and the store switches. In .noise each fully-on 5 V switch in the path is given 4kT Ron from its operating point, because the kit gives it negative thermal noise, and the noise figure is an estimate.

Each decision reads the electrode plus the chain's draw times R, with the electrode's drift to its own strobe, so the string's centring cancels the draw at the nominal load and not at other loads. The store and each strobe sample the subtractor's noise, and kT/C of the store capacitors is added. The threshold spread is a covariance of the seven thresholds that the bench computes from the chain's device areas in the netlists and the kit's matching coefficients (the preamplifier's pair and loads, the latch, the string and its ratio), and the model draws each simulated chip's offsets once from it (`doc/notes/model-window-read.md`).

The same bench runs three whole-channel cycles that the fit never used, each up to the latch, and prints agree_mv, the worst difference in the residual read at the last strobe.

| Figure (model bench, CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| agree_mv (row model_agreement, 3 mV) | 0.337 | 0.418 | 0.309 |
| Code 101 from 0 mV: residual, model / transistors (mV) | 1.036 / 0.992 | 1.058 / 0.930 | 1.264 / 1.303 |
| Code 111 at 1.4 times the load (mV) | 6.947 / 7.284 | 9.555 / 9.973 | 6.676 / 6.985 |
| Code 111 from -40 mV (mV) | -37.248 / -37.205 | -36.901 / -36.858 | -36.945 / -36.895 |
| Phase current at code 111, high and low range (uA) | 1397.1, 355.0 | 1394.5, 353.9 | 1410.7, 361.6 |
| Offset regulation and pulse modulation currents, high range (uA) | 76.0, 81.0 | 76.0, 81.1 | 76.6, 81.7 |
| Probe current (uA) | 20.19 | 20.14 | 20.30 |
| Outer thresholds as residuals at the nominal load (mV) | -76.07, +75.84 | -72.05, +72.07 | -80.19, +79.61 |
| Threshold 4 as a residual at the nominal load (mV) | +0.03 | +0.14 | -0.13 |
| Noise of one decision, estimate from .noise (uV rms) | 158.6 | 149.4 | 175.2 |
| Threshold sigma from device areas, thresholds 4 to 1 and 7 (mV) | 0.63 to 0.68 | 0.56 to 0.61 | 0.75 to 0.80 |
| Threshold sigma of the thresholds rows, 30 samples (mV) | 0.47 to 0.58 | 0.39 to 0.50 | 0.58 to 0.70 |

The latched codes agree in every case except code 101 at ss_cold, where both read about 1 mV, next to the 0 mV threshold, and the model latches 100 where the transistors latch 011. The model's sigma is 20 to 30% above the thresholds rows' at every corner. The latch's devices are counted at the weight of the input pair, which overstates them. At ff_hot the thresholds rows' means are -4.76 mV at -75 mV and +4.72 mV at +75 mV, and the model's outer thresholds are -5.19 and +4.61 mV from nominal.

`make model RES=85m` prints one cycle per line at tt from the given residual, then a table of 400-cycle trains from that residual over loads of 0.2 to 2.6 times nominal (R times k, C divided by k) with the mode off and on, and the time of 10,000 cycles. From +85 mV at the parameters of tt in the CI run the first window decodes 111, the next pulse is modulated and the residual is 3.11 mV after the second cycle. With the mode off a 400-cycle train converges up to 1.6 times the load and leaves the sink's compliance from 1.8 times. With the mode on it converges at every load, with codes 100 from 1.2 times and 011 from 1.8 times. The whole command took 3.8 s on that run's parameters, and 10,000 cycles of one train 1.39 s (one run in the CI run's folder, while nothing else ran).

The load sweep (`model/load_sweep.py`, run by `make datasheet` for the datasheet) simulates 200 chips, each with its own threshold offsets, from nine starts from -100 to +100 mV over 40 cycles at high range and CODE 111, at each corner's parameters. A chip converges when every start reads within 25 mV in windows 21 to 40. With the mode off every chip converges up to 1.4 times the load at every corner, none converges from 1.6 times at ss_cold, and from 1.8 times none converges at tt and ss_cold and one of 200 at ff_hot. With the mode on every chip converges at every load from 0.2 to 2.6 times at every corner (datasheet, Impedance-measurement mode). The stricter reading of the plan, every start within 25 mV from the third window, fails at 0.2 to 0.6 times the load with the mode off or on, because one action moves 50 nF only 7.5 to 16 mV, and at 1.2 times with the mode on, where the probe reads next to the 50 mV threshold and band 110's 6-tick regulations take more windows.

The model leaves some things out:
- The phase mismatch and the adjustment shares come from high-range pulses of the output stage, so low-range trains are not checked against transistors.
- The model reads the probe without the RET short's resistance (about 1 mV at 20 uA), because the subtractor reads RET itself.
- The fully-on 5 V devices outside the signal path read nan in .noise and are listed in the bench's output, not counted.

### Sequencer layout

`flow/config.mk` and `flow/constraint.sdc` take the sequencer through the stock OpenROAD flow on sky130hd (`make flow`, the `flow` bench), with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, a 5% derate and the 2 MHz clock. `tools/flow_figures.py` reads the flow's own reports, and `flow/corner_slack.tcl` reads each corner's slack again with that corner's Liberty alone. The flow's `make lvs` fails as installed and is not used.

| Figure (flow bench, CI run) | Result |
|---|---|
| Worst setup slack, both corners | 147.50 ns |
| Worst hold slack, both corners | 0.205 ns |
| Setup and hold slack, slow corner alone | 147.50 ns, 0.676 ns |
| Setup and hold slack, fast corner alone | 149.22 ns, 0.207 ns |
| Violations after detailed routing | 0 |

### Layout

Three blocks are drawn by Magic Tcl scripts that place the kit's own device generators, and `make layout_plot` draws the pictures below from their GDS files (`tools/plot_layout.py`, KLayout's Python module). Each block is judged alone in its own configuration (DRC in the KLayout deck and in Magic, LVS, extraction and its rows), and the channel's rows run on the three extractions, capacitance only. The schematics of the output stage and the comparator no longer carry estimated wire loads.

| Block | Script | Size | Devices | Rows on the block alone |
|---|---|---|---|---|
| bunstim_array | `layout/bunstim_array.tcl` | 97.4 by 134.1 um | 441 units | array_fs_high |
| bunstim_hbridge | `layout/bunstim_hbridge.tcl` | 113.7 by 154.1 um | 77 transistors and the cascode-gate capacitor | hbridge_charge_mismatch, hbridge_layout_charge (own) |
| bunstim_comparator | `layout/bunstim_comparator.tcl` | 391.8 by 89.5 um | 53 | comparator_threshold, comparator_threshold_corners, comparator_layout_m75 and comparator_layout_p75 (own) |

![bunstim_array, drawn by layout/bunstim_array.tcl](doc/bunstim_array.png)

The array is drawn from the kit's nfet_01v8 generator: 441 units of W = 4 um and L = 2 um on a 4.08 by 5.60 um pitch, a 19 by 19 core inside a ring of 80 dummies. Every group is point-symmetric about the centre, so each group's centroid is the array's centre. The script writes the group map to `doc/bunstim_array_map.txt`.

| Layer | Wiring |
|---|---|
| metal1 | gate bus under each row, one strap on the left to G |
| metal2 | source rail and one drain track for each group in each row |
| metal3 | source strap over each column, 8 um source buses above and below the core, one drain strap for each group on the right |

The extraction is capacitance only, so the source wiring is designed to a bound that the script computes and checks each time it draws. The resistance that the output cells do not share with the reference is 0.080 ohm at the high-end metal3 sheet, 112 uV at 1.4 mA against a 0.5 mV bound (`doc/notes/array-wiring-resistance.md`).

![bunstim_hbridge, drawn by layout/bunstim_hbridge.tcl](doc/bunstim_hbridge.png)

The output stage's STIM and RET halves are mirrored about the vertical axis, so the top, bottom and short switches and their level shifters and drivers come in pairs, and both electrodes see the same junction and overlap capacitance. The extraction gives each electrode exactly 51.2 fF of wiring. The shared cascode sits on the axis under the power row, with the cascode-gate stack and its MIM capacitor below it. Every device has the generator's guard ring, and every finger is strapped. The 1.4 mA path runs in 3 to 3.8 um straps sized for IR drop: 3.8 um metal2 across each power switch, a 3 um SNK bar down to the cascode, a 3 um metal3 VSS bus and a 3 um metal4 VHV bus across the axis.

![bunstim_comparator, drawn by layout/bunstim_comparator.tcl](doc/bunstim_comparator.png)

The comparator is one row of generator devices, each in its own guard ring, under a channel of metal3 tracks. The input pair is eight units of W = 8 um in the order A B B A A B B A, the load resistors are two halves each in A B B A, and the store section (dummy, CSP, its switch, the pair, the other switch, CSN, dummy) is mirrored about the pair's middle, so the store nodes XP and XN meet mirror images of each other's neighbours (121.35 and 121.42 fF extracted). The latch and the SR latch are each mirrored about their own middle, and every differential pair runs in adjacent tracks of equal length between two supply tracks (`doc/notes/comparator-layout-symmetry.md`).

Placement moves no mismatch sample in ngspice, so a drawn block shows itself only through its capacitance. The benches of the output stage and the comparator therefore run each block beside a renamed copy of its own schematic (`build/netlist/NAME_schematic.spice`, written by `make netlist`), and the project rows hold the difference.

### Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project. None is a switch in the product.

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| top_switch_early | the top-switch input stage wired to the phase's bottom-switch control, so the top switch closes a tick ahead of the current | row charge_mismatch_nominal (balance, one run a corner) | 1.38 to 1.77% against 1%. The output stage's layout script has no simple form of this slip, so the fault's copy also drops the bridge's layout key and runs the patched schematic |
| modulation_on_regulation_line | the pulse-modulation group's steering switch on the offset-regulation line, so modulation adds nothing and regulation steers both groups | row adjust_pm_high (dac_adjust, one run a corner) | 0.0035 to 0.0090 uA against 72 to 88 uA, and offset regulation reads 156.9 uA at tt (a patched copy, `signoff sim` at tt). Before this row existed the fault was aimed at converge_p85, which it moved to 91.7 to 92.5 mV. In the model bench at tt under the fault (run by hand on an earlier tree) the modulation step moved from -78.9 to 0.0 mV and the regulation step from 38.6 to 79.0 mV |
| strobe_on_tap_edge | the comparator strobe flops clocked on swapped edges, so the strobe comes on the edge where the tap moves | row logic_bench | 111857 failed checks, against 0 |
| imm_limit_slip | band 111's line of the sequencer's code limit at high range repeats band 110's, 100 in place of 011, so a train on 2.6 times the load runs 800 uA out of compliance | row logic_bench (the testbench checks every band at both ranges) | 945 failed checks, against 0 |
| array_unit_on_wrong_bit | one bit 2 unit strapped to bit 1's drain in the layout script | LVS of bunstim_array | bit 1 has one unit too many (W = 324 against 320) |
| hbridge_finger_unstrapped | the power switches' strap loop stops one strip short, so the last source finger of each power switch is left open | LVS of bunstim_hbridge | 26 against 22 nfet_g5v0d10v5 and 53 against 47 nets |

### Crossings and recorded runs

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that the corners leave out: ff_hot_low (ff, 70 C, 1.71 V, VHV 4.5 V), ss_cold_passives_low (ss, 0 C, 1.71 V, resistors and capacitors low) and ff_hot_passives_high (ff, 70 C, 1.89 V, resistors and capacitors high). The figures below are from one run of each bench at each crossing on the tree of c7a9ef6, with the three drawn blocks extracted, as `make crossings` runs them (no mismatch drawn).

| Bench | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|
| dac_high, full scale at 4.5 V | 1.3945 mA | 1.3937 mA | 1.3925 mA |
| dac_low, full scale | 355.8 uA | 354.3 uA | 363.1 uA |
| dac_adjust, regulation and modulation, high range | 76.1 and 81.2 uA | 76.1 and 81.2 uA | 76.9 and 82.0 uA |
| dac_adjust, regulation and modulation, low range | 19.36 and 20.65 uA | 19.27 and 20.55 uA | 19.74 and 21.05 uA |
| balance, charge mismatch, no mismatch drawn | 0.22% | 0.19% | 0.17% |
| opamp_ac, phase margin | 65.5 degrees | 64.4 degrees | 80.6 degrees |
| chain_power | 64.3 uW | 64.9 uW | 67.6 uW |
| thresholds, worst of seven, no mismatch drawn | -3.20 mV (+75 mV) | -3.20 mV (+75 mV) | +6.02 mV (+75 mV) |
| classify | 001, 011, 101, 111 | 001, 011, 101, 111 | 001, 011, 101, 111 |

At ff_hot_passives_high every threshold reads about 1.6 mV high on top of the string's ratiometric error, which is 3.75 mV at the outer taps at 1.89 V. Thirty mismatch samples there (`signoff sim signoff/crossings/bunstim_crossings.toml thresholds --corner ff_hot_passives_high --samples 30`) give +7.94 mV at three sigma at +75 mV and +6.61 mV at +50 mV. Both are inside the specification's 8 mV and outside the 5 mV stretch, and the margin at +75 mV is 0.06 mV. A trial with doubled preamplifier loads raised chain_power at ss_cold_passives_low to 84.1 uW, over the 80 uW set at typical, and was withdrawn (`doc/notes/threshold-m75-ff-hot.md`).

The records below have no row. `make records` makes them at every corner, and the figures are from one run of each at each corner on the tree of c7a9ef6, with the three drawn blocks extracted.

| Run | Case | Result |
|---|---|---|
| reset_hold | RST_N held 80 us from the gap of a 111 pulse, EN low | -9.37 pC (tt), -9.77 pC (ss_cold) and -9.47 pC (ff_hot) left 100 us after the reset, while the shorts discharge 1.4 V |
| en_drop | EN low after code 111 from +85 mV | 0.31 to 0.32 pC left 100 us later; the owed pulse modulation is dropped and the shorts close |
| classify_low | the four residuals in the low range | 001, 011, 101, 111 at every corner |
| vhv_ramp | VHV ramped from 0 to 5 V over 200 us with EN high | runs to its end at every corner and leaves up to 541 mV (tt), 594 mV (ss_cold) and 550 mV (ff_hot), which is why EN must stay low until VHV is in range |
| vdda_ramp | VHV, VDDM and VDDD up, EN low, VDDA ramped last from 5 to 25 us, then one cycle of code 111 | IREF is highest with VDDA absent: 1.530 V (tt), 1.599 V (ss_cold), 1.447 V (ff_hot). The clamp leaks 28 nA at ff_hot with VDDA up, and the cycle then latches 100 and leaves 7.6 to 9.0 pC |
| classify_111 | a code 111 pulse in the high range from preset residuals that the window then reads as -65, -10, +35 and +85 mV | 001, 011, 101, 111 at every corner; the pulse leaves 2.59, 2.91 and 2.89 mV at tt, ss_cold and ff_hot |
| subtractor_settle | the 300 mV step of SUB after MEAS for a +75 mV residual, with the electrode's capacitor at 1 uF so its drift is not read as settling | 0.1% in 1.95, 1.96 and 1.76 us at tt, ss_cold and ff_hot, before the first strobe at 2.75 us |
| comparator_layout_windows | the drawn comparator minus its schematic in the channel's windows: a store before every decision and the outer threshold read at the third strobe (bunstim_comparator) | -0.12 and +0.55 mV at -75 and +75 mV at tt, 0.00 and +0.23 mV at ss_cold, -0.20 and +1.02 mV at ff_hot. This is a listed miss against the 0.3 mV of comparator_layout: the schematic comparator's +75 mV threshold moves with the two decisions before it (-0.84 mV at ff_hot), and the drawn one's does not (`doc/notes/comparator-channel-thresholds.md`) |

### Run times

The whole CI run on a29ef7b (build, layouts, unit tests, sequencer testbench, `signoff run` on the four configurations and the datasheet) took 1826 s (30.4 minutes) on 8 cores, on a clean clone in a folder whose path has capitals. That is inside the 40 minutes that we allow and just over the 30 that we aim at. The channel's rows took 1752 s and its four faults 31 s, and the three drawn blocks' configurations ran beside the channel's. A second run on 9851baf, which changes only documents and one comment of the adjustment bench, took 1838 s with the same rows table and four SIGNOFF PASS. A third run on d4a6638, which changes the pin tables' level of STIM and RET, the names of the idle rows and the idle bench's title line, exited 0 with four SIGNOFF PASS, an empty pending list and a datasheet whose figures are those of a29ef7b's run, but took 6475 s: the machine ran every simulation about 2.5 times slower that day (imm_p85 at tt 1081 s against 404 to 434 s), so that run says nothing of the 30 minutes. The run before them, on 58a1611, took 2530 s, of which 356 s were the faults.

| Configuration and bench | Runs | Wall time of one run under the full load (s) | Sum (s) |
|---|---|---|---|
| bunstim: thresholds | 90 | 42 (63 the longest) | 3776 |
| bunstim: imm_p85, imm_m65 | 3 each | 404 to 434 | 2500 |
| bunstim: channel, classify, converge_p85, converge_m65 | 3 each | 242 to 273 | 3158 |
| bunstim: model | 3 | 344 | 1032 |
| bunstim: imm_probe | 9 | 115 | 1033 |
| bunstim: balance | 63 | 15 | 938 |
| bunstim: balance_low | 60 | 11 | 641 |
| bunstim: idle | 3 | 110 | 331 |
| bunstim: dac_high | 23 | 7 | 154 |
| bunstim: flow | 1 | 146 | 146 |
| bunstim: dac_adjust | 3 | 17 | 51 |
| bunstim: dac_low, chain_power, opamp_ac, logic | 8 | 1 to 17 | 57 |
| bunstim_comparator: comparator_alone | 90 | 5 | 417 |
| bunstim_comparator: comparator_layout | 2 | 9 | 18 |
| bunstim_hbridge: hbridge_balance | 3 | 18 | 53 |
| bunstim_array: array_fs | 3 | 6 | 17 |

The times are taken from the run folders of that CI run (the last file written less the first), so they are wall times while eight runs shared the cores. Alone, a channel run at tt takes 124 s and an imm_p85 run 198 s (the decks of the run on 58a1611, rerun by hand without the kit's spinit while nothing else ran), so the shared cores slow each run about twofold. The run on a29ef7b was 704 s shorter than the one on 58a1611:
- The modulation slip is aimed at the adjustment currents (dac_adjust, 17 s a run) in place of converge_p85, whose three reruns made the faults last 356 s. The faults now take 31 s.
- Signoff starts a bench's runs in the order of the rows, locked rows first. The mode's rows now come ahead of the project's mismatch rows, so their 7-minute runs start at 830 s and end by 1340 s, and the threshold samples fill the cores to the end. Scheduled on eight cores in the new order, the run times of 58a1611 end 76 s sooner.
- The rest is the machine's own load: the runs' times add up to 13,814 s against 16,087 s in the run on 58a1611.

Every run feeds a locked or project row. A channel run of 137 us takes 17,300 time points on 5,722 equations, and two thirds of its time goes into loading the transistor models (ngspice's rusage, one run alone). ngspice's device bypass cut one thresholds run by a fifth but moved its thresholds by 0.5 to 0.9 mV (one sample at tt, both runs without the kit's spinit), and was not used.

## Use

A fresh clone needs two commands:

```
python3 -m pip install -r requirements.txt && make typ   # whole channel at typical, three pulses into 1 kOhm + 10 nF
make test                                               # unit tests, sequencer testbench, signoff run on every configuration
```

`make typ` prints the code latched in each window and the charge left after each cycle, and writes the electrode current and voltage to `build/typ/channel_tt.png`. `make layout` draws the three drawn blocks into `build/layout/`, and `make pex` runs DRC and LVS of each, extracts it, and reruns dac_high, balance_low and thresholds at tt on the extractions. `make corners`, `make mc`, `make crossings` and `make records` run the longer sweeps and recorded cases one bench at a time. `make model RES=85m` runs the cycle model at tt (it runs the `model` bench first when no signoff run has left its parameters), `make flow` routes the sequencer, and `make datasheet` writes `doc/datasheet.md` and its plots from the last whole signoff runs (`make check` first, when there are none).

The project needs these tools on the machine:

- `signoff`, the sign-off command. `make test` runs `signoff run` whole on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason.
- ngspice 45 with XSPICE d_cosim and Verilator, since the sequencer runs inside the analog simulation as a Verilator model built by ngspice's vlnggen script (`make rtl`). Icarus Verilog runs the sequencer's own testbench.
- xschem, Magic, netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`.
- The stock OpenROAD flow under `$FLOW_HOME`, with OpenROAD and Yosys, for the sequencer's layout.
- Python 3 with numpy and matplotlib (`requirements.txt`), and KLayout's Python module for `make layout_plot`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VHV | supply | 4.5 to 5.5 V | output stage |
| VDDA, VDDM, VDDD | supply | 1.8 V, 5% | DAC and drivers, measurement chain, logic |
| VSS | ground | 0 | common ground and electrode short |
| STIM, RET | analog | VSS to VHV between edges; at each anodic edge STIM falls below VSS for a few ns, forward-biasing the NMOS drains on it, and RET rises above VHV; after a short opens, a pin can stay below VSS for up to tens of microseconds | working and return electrodes |
| IREF | input | 50 uA into the pin | DAC reference |
| CLK | input | 2 MHz | sequencer clock |
| RST_N | input | low active | asynchronous reset, synchronised release; hold 160 ticks (80 us) to discharge the electrode |
| EN | input | high | runs cycles back to back; low finishes the cycle and idles with both shorts closed |
| CODE[2:0] | input | | stimulation current, code times the unit, taken once a cycle |
| RANGE | input | 1 high, 0 low | 200 uA or 50 uA unit, taken with CODE |
| Q[2:0], SPM1, SPM0, SPI | output | | latched code and decoded action; after a probe, Q holds the band until the first window |
| IMM | input | high | read when EN rises: probe the electrode and hold its band for the train |
| IMCODE[2:0] | output | | code in use, the smaller of CODE and the band's limit for RANGE |
| IMERR | output | high | the probe read below 0 mV; the train runs at code 000 |

EN must stay low until VHV is inside 4.5 to 5.5 V, because below about 4 V the cathodic phase leaves compliance.

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | the eight leaf cells, hand-written xschem schematics |
| `layout/` | the Magic scripts that draw bunstim_array, bunstim_hbridge and bunstim_comparator |
| `spice/` | the subtractor, the sequencer's co-simulation wrapper and the top level |
| `rtl/` | the sequencer and its wrapper for the Verilator co-simulation |
| `flow/` | the sequencer's configuration, constraints and per-corner slack script for the stock OpenROAD flow |
| `model/` | the cycle model, its bench and the stimuli of its block runs, and the load sweep over simulated chips |
| `benches/` | ngspice testbenches, one for each bench of `signoff/bunstim.toml`, and the harnesses that they share |
| `tools/` | the measurement of the whole-channel benches, the flow's figures, the datasheet, the plot of `make typ` and the layout picture |
| `tests/` | unit tests of the measurement, their cases, the sequencer testbench and the planted faults |
| `doc/` | the datasheet, the design review table, notes on design failures, the plots and the array's group map |
| `signoff/` | the sign-off configurations, their locked limits, the crossings configuration and the pending list |
