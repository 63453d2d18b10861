# bunstim

bunstim is a biphasic current stimulator channel with hybrid charge balancing for an implantable facial-nerve stimulator, delivered as SKY130 IP. An H-bridge on 4.5 to 5.5 V drives the working electrode (STIM) against the return electrode (RET) with a binary-weighted current DAC of 1.4 mA or 350 uA full scale. After every pulse a subtractor, a threshold string and a comparator on 1.8 V measure the voltage left on the electrode, and a SystemVerilog sequencer removes it by electrode shorting, offset regulation or pulse modulation.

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
                              CLK, RST_N, EN, CODE[2:0], RANGE in; Q[2:0], SPM1, SPM0, SPI out
```

## Results

Three blocks are drawn and extracted, capacitance only: the DAC and sink unit array (bunstim_array), the output stage (bunstim_hbridge) and the comparator (bunstim_comparator). Every channel row runs on their extractions, and the other blocks are simulated from their schematics with junction areas and estimated wire loads. Unless a row says otherwise a figure is the worst over tt, ss_cold and ff_hot in one whole CI run (`.ci/run`, exit 0 in 2393 s) on a clean clone of commit 23626ce in a folder whose path has capitals, read from `build/signoff/NAME/spec/table.md`. All four configurations ended in SIGNOFF PASS in that run, and the pending list was empty. The datasheet (`doc/datasheet.md`) is written by `make datasheet` from the same run. Later commits change only documents, the pictures of the layouts, and `make check`, which now runs the drawn blocks' configurations beside the channel's. The corners are tt (27 C, 1.8 V, VHV 5 V), ss_cold (0 C, 1.71 V, VHV 4.5 V) and ff_hot (70 C, 1.89 V, VHV 5.5 V).

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| High-range full scale, code 111, VHV 4.5 V | 1.33 to 1.47 mA | 1.3924 to 1.3937 mA | dac_high | met |
| High-range full scale under mismatch, 20 samples at tt (own row) | 1.33 to 1.47 mA | 1.3836 to 1.4156 mA | dac_high | met |
| High-range droop over the phase | under 2% | 0.29% (ff_hot) | dac_high | met |
| Low-range full scale, code 111 | 332.5 to 367.5 uA | 354.3 to 363.1 uA | dac_low | met |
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
| Model against transistors, residual after one pulse before any action | 3 mV | 0.016 to 0.033 mV | model | met |
| Current between pulses (stretch) | 5 uA | 0.0011 to 0.70 uA (0.70 at ff_hot) | idle | met, gates nothing |
| Sequencer testbench failures and unknowns after reset | 0 | 0 and 0 | logic | met |
| Routed sequencer: setup slack (slow), hold slack (fast), routing violations | 0, 0, 0 | 147.86 ns, 0.209 ns, 0 | flow | met |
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

### Model

`model/bunstim_model.py` steps the channel one cycle at a time. Each effect is one function with its equation: the DAC's current for the code and range, the sink's compliance against the voltage that the load needs, the phase mismatch as a fixed charge and a share, the chain's draw through STIM during the window, the thresholds of the string through the subtractor's gain, the classification noise, and the three actions. Its parameters come from the `model` bench, which runs the blocks at the same corner through signoff's netlists (the three drawn blocks extracted): DC runs of the output stage for the currents of every code and the compliance curves, short pulses of the output stage for the mismatch and the adjustment charges, DC runs of the chain for the taps and the gain, and .noise runs of the subtractor and the preamplifier. In .noise each fully-on 5 V switch in the path is given 4kT Ron from its operating point, because the kit gives it negative thermal noise, and the noise figure is an estimate. The same bench runs one whole-channel cycle from 0 mV on transistors and prints agree_mv, the difference in the residual read in the window after the anodic phase, before any action.

| Figure (model bench, CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| agree_mv, model against transistors (row model_agreement, 3 mV) | 0.022 | 0.016 | 0.033 |
| Residual read in the window after one pulse from 0 mV, model / transistors (mV) | 2.563 / 2.585 | 2.890 / 2.907 | 2.853 / 2.886 |
| Difference at the end of the cycle (mV) | -0.025 | -0.017 | -0.028 |
| Phase current at code 111, high and low range (uA) | 1397.1, 355.0 | 1394.5, 353.9 | 1410.7, 361.6 |
| Offset regulation and pulse modulation currents, high range (uA) | 76.0, 81.0 | 76.0, 81.1 | 76.6, 81.7 |
| Short-switch and top-switch on-resistance (ohm) | 51.6, 51.7 | 56.3, 53.3 | 50.9, 52.4 |
| Outer thresholds referred to the electrode (mV) | -74.25, +76.58 | -70.49, +72.71 | -78.04, +80.49 |
| Noise referred to the electrode, estimate from .noise (uV rms) | 111.8 | 105.5 | 123.7 |

`make model RES=85m` prints one cycle per line at tt from the given residual, then a table of 400-cycle trains from that residual over loads of 0.2 to 2.6 times nominal (R times k, C divided by k), and the time of 10,000 cycles. From +85 mV at the parameters of tt in the CI run the first window decodes 111, the next pulse is modulated and the residual is 3.11 mV after the second cycle. Balancing converges up to k = 1.6 and fails beyond, because the sink leaves compliance when 1.4 mA times R plus the electrode's swing comes near VHV (`doc/notes/load-compliance.md`). 10,000 cycles took 2.60 s (one run of `model/bunstim_model.py` on that run's parameters, here while nothing else ran).

The model leaves some things out, and we have not compared it with transistors there:
- The op-amp and preamplifier offsets are read but drop out, because the chain stores its own offset. The systematic threshold errors that the thresholds bench sees (a few mV) are not in the model. Its thresholds are read at DC against MID, so they carry the string's 1.2 mV centring, while the read error that the centring offsets (the chain's current times the electrode's resistance, and the drift before the strobe) is not in the model yet.
- The phase mismatch and the adjustment shares come from high-range pulses of the output stage, so the agreement row mainly checks the window, the chain's draw and how the parts combine, and low-range trains are not checked against transistors. Three cycles from +85 and -65 mV at tt agreed with converge_p85 and converge_m65 within 0.21 mV in one comparison by hand, whose transistor runs were made about 10 minutes before the parameters while the circuits were changing.
- The noise estimate leaves out kT/C of the two store capacitors, and the fully-on 5 V devices outside the signal path, which read nan in .noise and are listed in the bench's output.

### Sequencer layout

`flow/config.mk` and `flow/constraint.sdc` take the sequencer through the stock OpenROAD flow on sky130hd (`make flow`, the `flow` bench), with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, a 5% derate and the 2 MHz clock. `tools/flow_figures.py` reads the flow's own reports, and `flow/corner_slack.tcl` reads each corner's slack again with that corner's Liberty alone. The flow's `make lvs` fails as installed and is not used.

| Figure (flow bench, CI run) | Result |
|---|---|
| Worst setup slack, both corners | 147.86 ns |
| Worst hold slack, both corners | 0.209 ns |
| Setup and hold slack, slow corner alone | 147.86 ns, 0.685 ns |
| Setup and hold slack, fast corner alone | 149.26 ns, 0.211 ns |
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
| modulation_on_regulation_line | the pulse-modulation group's steering switch on the offset-regulation line, so modulation adds nothing and regulation steers both groups | row converge_p85 | 91.7 to 92.5 mV over the corners, against 25 mV. In the model bench at tt under the fault (run by hand on an earlier tree) the modulation step moved from -78.9 to 0.0 mV and the regulation step from 38.6 to 79.0 mV |
| strobe_on_tap_edge | the comparator strobe flops clocked on swapped edges, so the strobe comes on the edge where the tap moves | row logic_bench | 3031 failed checks, against 0 |
| array_unit_on_wrong_bit | one bit 2 unit strapped to bit 1's drain in the layout script | LVS of bunstim_array | bit 1 has one unit too many (W = 324 against 320) |
| hbridge_finger_unstrapped | the power switches' strap loop stops one strip short, so the last source finger of each power switch is left open | LVS of bunstim_hbridge | 26 against 22 nfet_g5v0d10v5 and 53 against 47 nets |

### Crossings and recorded runs

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that the corners leave out: ff_hot_low (ff, 70 C, 1.71 V, VHV 4.5 V), ss_cold_passives_low (ss, 0 C, 1.71 V, resistors and capacitors low) and ff_hot_passives_high (ff, 70 C, 1.89 V, resistors and capacitors high). The figures below are from one run of each bench at each crossing on the tree of the earlier CI run of e4d88fa, with only the array extracted, before the output stage and the comparator were drawn, the op-amp's zero-nulling resistor was lengthened and the string was centred. `make crossings` was not run again on the present tree. A trial with doubled preamplifier loads raised chain_power at ss_cold_passives_low to 84.1 uW, over the 80 uW set at typical, and was withdrawn (`doc/notes/threshold-m75-ff-hot.md`).

| Bench | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|
| dac_high, full scale at 4.5 V | 1.394 mA | 1.394 mA | 1.392 mA |
| dac_low, full scale | 355.8 uA | 354.3 uA | 363.1 uA |
| balance, charge mismatch, no mismatch drawn | 0.23% | 0.20% | 0.19% |
| opamp_ac, phase margin | 65.1 degrees | 64.0 degrees | 78.1 degrees |
| chain_power | 64.0 uW | 64.7 uW | 67.2 uW |
| thresholds, worst of seven, no mismatch drawn | -5.08 mV (+75 mV) | -4.77 mV (+75 mV) | -4.14 mV (-75 mV) |
| classify | 001, 011, 101, 111 | 001, 011, 101, 111 | 001, 011, 101, 111 |

The records below have no row. `make records` makes them at every corner. The first five are from one run each with only the array extracted, at tt unless the row says otherwise, on the earlier tree with the bias enable and the IREF clamp, and were not run again on the present tree. The last three were run on this tree's blocks, one run each, by the commands in their rows.

| Run | Case | Result |
|---|---|---|
| reset_hold | RST_N held 80 us from the gap of a 111 pulse, EN low | -9.59 pC left 100 us after the reset, while the shorts discharge 1.4 V |
| en_drop | EN low after code 111 from +85 mV | 0.32 pC left 100 us later; the owed pulse modulation is dropped and the shorts close |
| classify_low | the four residuals in the low range | 001, 011, 101, 111 |
| vhv_ramp | VHV ramped from 0 to 5 V over 200 us with EN high | runs to its end at every corner and leaves up to 538 mV (tt), 596 mV (ss_cold) and 549 mV (ff_hot), which is why EN must stay low until VHV is in range |
| vdda_ramp | VHV, VDDM and VDDD up, EN low, VDDA ramped last from 5 to 25 us, then one cycle of code 111 | IREF is highest with VDDA absent: 1.530 V (tt), 1.599 V (ss_cold), 1.447 V (ff_hot). The clamp leaks 28 nA at ff_hot with VDDA up, and the cycle then latches 100 and leaves 8.7 to 9.7 pC |
| classify_111 | a code 111 pulse in the high range from preset residuals that the window then reads as -65, -10, +35 and +85 mV (`signoff sim`, output stage extracted, schematic comparator, op-amp before its mend) | 001, 011, 101, 111 at every corner; the pulse leaves 2.58, 2.91 and 2.89 mV at tt, ss_cold and ff_hot |
| subtractor_settle | the 300 mV step of SUB after MEAS for a +75 mV residual, with the electrode's capacitor at 1 uF so its drift is not read as settling | 0.1% in 1.95, 1.97 and 1.77 us at tt, ss_cold and ff_hot (schematics), before the first strobe at 2.75 us |
| comparator_layout_windows | the drawn comparator minus its schematic in the channel's windows: a store before every decision and the outer threshold read at the third strobe (bunstim_comparator) | -0.12 and +0.55 mV at -75 and +75 mV at tt, -0.20 and +1.02 mV at ff_hot. This is a listed miss against the 0.3 mV of comparator_layout: the schematic comparator's +75 mV threshold moves with the two decisions before it (-0.84 mV at ff_hot), and the drawn one's does not (`doc/notes/comparator-channel-thresholds.md`) |

### Run times

The whole CI run on 23626ce (build, layouts, unit tests, sequencer testbench, `signoff run` on the four configurations and the datasheet) took 2393 s (39.9 minutes) on 8 cores, on a clean clone in a folder whose path has capitals, against the 30 minutes that we aim at and the 40 that we allow. The channel's rows took 1670 s and its three faults 522 s. The drawn blocks' configurations ran after it, one at a time, in about 3 minutes together, so `make check` now starts them beside the channel's on two cores each. A second whole CI run on a924bff, which has that change and this README's first version, took 2152 s (35.9 minutes): the channel's rows 1698 s and its faults 409 s, with the three drawn blocks' configurations done while the channel's rows ran. Its four configurations ended in SIGNOFF PASS, and the datasheet that it wrote differs from the committed one only in the times of the runs.

| Configuration and bench | Runs | Wall time of one run under the full load (s) | Sum (s) |
|---|---|---|---|
| bunstim: thresholds | 90 | 73 (102 the longest) | 6550 |
| bunstim: balance | 63 | 14 | 868 |
| bunstim: balance_low | 60 | 14 | 859 |
| bunstim: converge_m65, converge_p85, channel, classify | 3 each | 270 to 280 | 3298 |
| bunstim: model | 3 | 254 | 763 |
| bunstim: idle | 3 | 112 | 335 |
| bunstim: dac_high | 23 | 7 | 171 |
| bunstim: flow | 1 | 132 | 132 |
| bunstim: dac_low, chain_power, opamp_ac, logic | 8 | 1 to 10 | 40 |
| bunstim_comparator: comparator_alone | 90 | 7 | 591 |
| bunstim_comparator: comparator_layout | 2 | 16 | 31 |
| bunstim_hbridge: hbridge_balance | 3 | 13 | 40 |
| bunstim_array: array_fs | 3 | 1 | 4 |

The times are taken from the run folders of that CI run (the last file written less the deck's own time), so they are wall times while eight runs shared the cores. The faults rerun converge_p85 and balance at three corners each and the logic bench once. The thresholds bench is now nearly half of the CPU time. Its 20 ns step was kept, because 50 ns moved two thresholds by one bisection step (0.156 mV) against the margin at ff_hot, so it is where the next cut to 30 minutes must come from.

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
| STIM, RET | analog | -0.1 V to VHV | working and return electrodes |
| IREF | input | 50 uA into the pin | DAC reference |
| CLK | input | 2 MHz | sequencer clock |
| RST_N | input | low active | asynchronous reset, synchronised release; hold 160 ticks (80 us) to discharge the electrode |
| EN | input | high | runs cycles back to back; low finishes the cycle and idles with both shorts closed |
| CODE[2:0] | input | | stimulation current, code times the unit, taken once a cycle |
| RANGE | input | 1 high, 0 low | 200 uA or 50 uA unit, taken with CODE |
| Q[2:0], SPM1, SPM0, SPI | output | | latched code and decoded action |

EN must stay low until VHV is inside 4.5 to 5.5 V, because below about 4 V the cathodic phase leaves compliance.

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | the seven leaf cells, hand-written xschem schematics |
| `layout/` | the Magic scripts that draw bunstim_array, bunstim_hbridge and bunstim_comparator |
| `spice/` | the subtractor, the sequencer's co-simulation wrapper and the top level |
| `rtl/` | the sequencer and its wrapper for the Verilator co-simulation |
| `flow/` | the sequencer's configuration, constraints and per-corner slack script for the stock OpenROAD flow |
| `model/` | the cycle model and the stimuli of its block runs |
| `benches/` | ngspice testbenches, one for each bench of `signoff/bunstim.toml`, and the harnesses that they share |
| `tools/` | the measurement of the whole-channel benches, the model bench, the flow's figures, the datasheet, the plot of `make typ` and the layout picture |
| `tests/` | unit tests of the measurement, their cases, the sequencer testbench and the planted faults |
| `doc/` | the datasheet, the design review table, notes on design failures, the plots and the array's group map |
| `signoff/` | the sign-off configurations, their locked limits, the crossings configuration and the pending list |
