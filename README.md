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

The DAC and sink unit array (bunstim_array) is drawn and extracted, capacitance only, and the full-scale and droop rows run on its extraction. Every other block is simulated from its schematic, with junction areas and estimated wire loads. Unless a row says otherwise a figure is the worst over tt, ss_cold and ff_hot in one whole CI run (`.ci/run`) on a clean clone of commit e4d88fa, read from `build/signoff/bunstim/spec/table.md`. Later commits add the datasheet, change documents, the datasheet generator's wording and the pending list, which is now empty, and move the reading of ngspice tables and the drawing of the channel plot into one place each (the model and converge_m65 benches gave the same figures at tt after that move). The datasheet (`doc/datasheet.md`) is written by `make datasheet` from the same run. Both configurations ended in SIGNOFF PASS in that run. The corners are tt (27 C, 1.8 V, VHV 5 V), ss_cold (0 C, 1.71 V, VHV 4.5 V) and ff_hot (70 C, 1.89 V, VHV 5.5 V).

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| High-range full scale, code 111, VHV 4.5 V | 1.33 to 1.47 mA | 1.3922 to 1.3937 mA | dac_high, array extracted | met |
| High-range full scale under mismatch, 20 samples at tt (own row) | 1.33 to 1.47 mA | 1.3742 to 1.4037 mA | dac_high, array extracted | met |
| High-range droop over the phase | under 2% | 0.30% (ff_hot) | dac_high, array extracted | met |
| Array alone, three bit groups, 50 uA into the reference | 1.33 to 1.47 mA | 1.3608 to 1.3700 mA | array_fs, extracted | met |
| Low-range full scale, code 111 | 332.5 to 367.5 uA | 354.3 to 363.1 uA | dac_low | met |
| Charge mismatch, high range, code 111, 20 mismatch samples | within 1% | 0.17 to 0.22% | balance, every corner | met |
| Charge mismatch, low range, code 001, 20 mismatch samples (own row) | within 1% | -0.43 to -0.30% | balance_low, every corner | met |
| Threshold error, three sigma of 30 mismatch samples, at tt | 8 mV | -3.44 mV (at -75 mV) | thresholds | met, and the 5 mV stretch too |
| Threshold error at ss_cold and ff_hot, 30 mismatch samples (own rows) | 8 mV | -7.40 mV at -75 mV (ff_hot), the other six within 5.9 mV | thresholds | met |
| Codes for -65, -10, +35 and +85 mV | 001, 011, 101, 111 | 001, 011, 101, 111 at every corner | classify | met |
| Largest charge left after a cycle, three pulses from 0 mV | 100 pC | 12.5 pC at tt, 13.8 pC at ss_cold | channel | met |
| Residual after three cycles from +85 mV | within 25 mV | 2.1 mV (ss_cold) | converge_p85 | met |
| Residual after three cycles from -65 mV | within 25 mV | -0.8 mV (tt) | converge_m65 | met |
| Measurement-chain power while active, tt | 80 uW | 65.5 uW | chain_power | met |
| Op-amp phase margin with its load | 60 degrees | 64.8 degrees (ff_hot) | opamp_ac | met |
| Model against transistors, residual after one pulse before any action | 3 mV | 0.011 to 0.015 mV | model | met |
| Current between pulses (stretch) | 5 uA | 0.0007 to 0.70 uA (0.70 at ff_hot) | idle | met, gates nothing |
| Sequencer testbench failures and unknowns after reset | 0 | 0 and 0 | logic | met |
| Routed sequencer: setup slack (slow), hold slack (fast), routing violations | 0, 0, 0 | 147.86 ns, 0.209 ns, 0 | flow | met |
| Array layout: DRC (KLayout deck and Magic), LVS | clean, match | no violation, 441 devices and 9 ports match | bunstim_array | met |

Between trains the sequencer's bias enable (BEN) turns off the two 5 uA copies that feed the cascode-gate stack from VHV, and the gate is held from VDDA with no current. BEN rises three ticks before the first cathodic edge, so the gate has settled when the sink steers in (`doc/notes/cascode-bias-enable.md`). The outer thresholds move 3.75 mV with a 5% supply because the string is ratiometric, so the -75 mV threshold at ff_hot keeps most of its error as a mean and misses our own 7 mV aim while it meets the 8 mV limit (see `doc/notes/threshold-m75-ff-hot.md`). The chain stores its own offset at the start of every window, with its inputs held at VSS, on two coupling capacitors ahead of the comparator's preamplifier.

Full scale is held by a replica of the output path in the reference branch. The reference cells' drains run through their own cascode, on the shared cascode's gate, and a steering switch held on from VDDA, so they sit near the output cells' drains at every corner (`doc/notes/reference-drain-voltage.md`). Two diode-connected devices clamp IREF to about 1.5 V while VDDA is absent (`doc/notes/iref-clamp.md`). The array alone reads about 2% lower than the channel, because its bench diode-connects the reference as its locked row describes, with the reference drains near 0.69 V.

![Electrode current and voltage over three pulses at tt](doc/datasheet_electrode.png)

The plot is drawn by `make datasheet` from the channel bench at tt in the CI run (array extracted), and `make typ` draws the same plot into `build/typ/`. In each cycle the cathodic phase, the gap and the anodic phase are followed by the window in which RET is grounded and the residual is read, and then by the action that the code selects. From 0 mV every window latches code 100 and shorts the electrode.

### Model

`model/bunstim_model.py` steps the channel one cycle at a time. Each effect is one function with its equation: the DAC's current for the code and range, the sink's compliance against the voltage that the load needs, the phase mismatch as a fixed charge and a share, the chain's draw through STIM during the window, the thresholds of the string through the subtractor's gain, the classification noise, and the three actions. Its parameters come from the `model` bench, which runs the blocks at the same corner through signoff's netlists (the array extracted): DC runs of the output stage for the currents of every code and the compliance curves, short pulses of the output stage for the mismatch and the adjustment charges, DC runs of the chain for the taps and the gain, and .noise runs of the subtractor and the preamplifier. In .noise each fully-on 5 V switch in the path is given 4kT Ron from its operating point, because the kit gives it negative thermal noise, and the noise figure is an estimate. The same bench runs one whole-channel cycle from 0 mV on transistors and prints agree_mv, the difference in the residual read in the window after the anodic phase, before any action.

| Figure (model bench, CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| agree_mv, model against transistors (row model_agreement, 3 mV) | 0.015 | 0.011 | 0.014 |
| Residual read in the window after one pulse from 0 mV, model / transistors (mV) | 2.799 / 2.814 | 3.146 / 3.156 | 3.053 / 3.067 |
| Difference at the end of the cycle (mV) | -0.058 | -0.045 | -0.069 |
| Phase current at code 111, high and low range (uA) | 1397.0, 355.0 | 1394.6, 353.9 | 1410.7, 361.6 |
| Offset regulation and pulse modulation currents, high range (uA) | 76.0, 81.0 | 76.0, 81.1 | 76.6, 81.7 |
| Short-switch and top-switch on-resistance (ohm) | 53.2, 56.3 | 57.8, 57.9 | 52.6, 57.0 |
| Outer thresholds referred to the electrode (mV) | -75.38, +75.38 | -71.57, +71.57 | -79.23, +79.23 |
| Noise referred to the electrode, estimate from .noise (uV rms) | 118.8 | 109.2 | 135.5 |

`make model RES=85m` prints one cycle per line at tt from the given residual, then a table of 400-cycle trains from that residual over loads of 0.2 to 2.6 times nominal (R times k, C divided by k), and the time of 10,000 cycles. From +85 mV at the parameters of tt in the CI run the first window decodes 111, the next pulse is modulated and the residual is 3.25 mV after the second cycle. Balancing converges up to k = 1.6 and fails beyond, because the sink leaves compliance when 1.4 mA times R plus the electrode's swing comes near VHV (`doc/notes/load-compliance.md`). 10,000 cycles took 1.86 s.

The model leaves some things out, and we have not compared it with transistors there:
- The op-amp and preamplifier offsets are read but drop out, because the chain stores its own offset. The systematic threshold errors that the thresholds bench sees (a few mV) are not in the model.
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

![bunstim_array, drawn by layout/bunstim_array.tcl](doc/bunstim_array.png)

The picture is drawn from the GDS by `tools/plot_layout.py` (KLayout's Python module, `make layout_plot`). `layout/bunstim_array.tcl` draws the array in Magic from the kit's nfet_01v8 generator: 441 units of W = 4 um and L = 2 um on a 4.08 by 5.60 um pitch, a 19 by 19 core inside a ring of 80 dummies, 97.4 by 134.1 um in all. Every group is point-symmetric about the centre, so each group's centroid is the array's centre. The script writes the group map to `doc/bunstim_array_map.txt`.

| Layer | Wiring |
|---|---|
| metal1 | gate bus under each row, one strap on the left to G |
| metal2 | source rail and one drain track for each group in each row |
| metal3 | source strap over each column, 8 um source buses above and below the core, one drain strap for each group on the right |

The extraction is capacitance only, so the source wiring is designed to a bound that the script computes and checks each time it draws. The resistance that the output cells do not share with the reference is 0.080 ohm at the high-end metal3 sheet, 112 uV at 1.4 mA against a 0.5 mV bound (`doc/notes/array-wiring-resistance.md`). `signoff run signoff/bunstim_array.toml` ends in SIGNOFF PASS in the CI run: DRC, LVS, extraction, array_fs at every corner, and the planted layout fault.

### Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project. None is a switch in the product.

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| top_switch_early | the top-switch input stage wired to the phase's bottom-switch control, so the top switch closes a tick ahead of the current | row charge_mismatch (balance) | 1.33 to 1.78% in all 60 samples, against 1% |
| array_unit_on_wrong_bit | one bit 2 unit strapped to bit 1's drain in the layout script | LVS of bunstim_array | bit 1 has one unit too many |
| modulation_on_regulation_line | the pulse-modulation group's steering switch on the offset-regulation line, so modulation adds nothing and regulation steers both groups | row converge_p85 | 92.4 to 93.3 mV over the corners, against 25 mV. In the model bench at tt under the fault (run by hand) the modulation step moves from -78.9 to 0.0 mV and the regulation step from 38.6 to 79.0 mV |
| strobe_on_tap_edge | the comparator strobe flops clocked on swapped edges, so the strobe comes on the edge where the tap moves | row logic_bench | 3031 failed checks, against 0 |

### Crossings and recorded runs

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that the corners leave out: ff_hot_low (ff, 70 C, 1.71 V, VHV 4.5 V), ss_cold_passives_low (ss, 0 C, 1.71 V, resistors and capacitors low) and ff_hot_passives_high (ff, 70 C, 1.89 V, resistors and capacitors high). The figures below are from one run of each bench at each crossing, with the array extracted, on the tree of the CI run above (`make crossings`, run after it). A trial with doubled preamplifier loads raised chain_power at ss_cold_passives_low to 84.1 uW, over the 80 uW set at typical, and was withdrawn (`doc/notes/threshold-m75-ff-hot.md`).

| Bench | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|
| dac_high, full scale at 4.5 V | 1.394 mA | 1.394 mA | 1.392 mA |
| dac_low, full scale | 355.8 uA | 354.3 uA | 363.1 uA |
| balance, charge mismatch, no mismatch drawn | 0.23% | 0.20% | 0.19% |
| opamp_ac, phase margin | 65.1 degrees | 64.0 degrees | 78.1 degrees |
| chain_power | 64.0 uW | 64.7 uW | 67.2 uW |
| thresholds, worst of seven, no mismatch drawn | -5.08 mV (+75 mV) | -4.77 mV (+75 mV) | -4.14 mV (-75 mV) |
| classify | 001, 011, 101, 111 | 001, 011, 101, 111 | 001, 011, 101, 111 |

The records below have no row. `make records` makes them at every corner. The figures are from one run each with the array extracted, at tt unless the row says otherwise, on the tree with the bias enable and the IREF clamp.

| Run | Case | Result |
|---|---|---|
| reset_hold | RST_N held 80 us from the gap of a 111 pulse, EN low | -9.59 pC left 100 us after the reset, while the shorts discharge 1.4 V |
| en_drop | EN low after code 111 from +85 mV | 0.32 pC left 100 us later; the owed pulse modulation is dropped and the shorts close |
| classify_low | the four residuals in the low range | 001, 011, 101, 111 |
| vhv_ramp | VHV ramped from 0 to 5 V over 200 us with EN high | runs to its end at every corner and leaves up to 538 mV (tt), 596 mV (ss_cold) and 549 mV (ff_hot), which is why EN must stay low until VHV is in range |
| vdda_ramp | VHV, VDDM and VDDD up, EN low, VDDA ramped last from 5 to 25 us, then one cycle of code 111 | IREF is highest with VDDA absent: 1.530 V (tt), 1.599 V (ss_cold), 1.447 V (ff_hot). The clamp leaks 28 nA at ff_hot with VDDA up, and the cycle then latches 100 and leaves 8.7 to 9.7 pC |

### Run times

The whole CI run (build, layout, unit tests, sequencer testbench, `signoff run` on both configurations and the datasheet) took 4433 s (74 minutes) on 8 cores, on a clean clone in a folder whose path has capitals, against the 30 minutes that we aim at. Of that, the channel's rows took 2349 s and the three planted faults 2008 s, and the array's configuration under a minute. Nearly all of the fault time is the 60 balance runs of top_switch_early, of which two were running each time we looked. Run alone with `signoff sim`, the model bench took 2 to 2.3 minutes a corner on one thread and the flow bench about 3 minutes.

## Use

A fresh clone needs two commands:

```
python3 -m pip install -r requirements.txt && make typ   # whole channel at typical, three pulses into 1 kOhm + 10 nF
make test                                               # unit tests, sequencer testbench, signoff run on every configuration
```

`make typ` prints the code latched in each window and the charge left after each cycle, and writes the electrode current and voltage to `build/typ/channel_tt.png`. `make layout` draws the array into `build/layout/`, and `make pex` extracts it and reruns dac_high on the extraction. `make corners`, `make mc`, `make crossings` and `make records` run the longer sweeps and recorded cases one bench at a time. `make model RES=85m` runs the cycle model at tt (it runs the `model` bench first when no signoff run has left its parameters), `make flow` routes the sequencer, and `make datasheet` writes `doc/datasheet.md` and its plots from the last whole signoff runs (`make check` first, when there are none).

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
| `layout/` | the Magic script that draws bunstim_array |
| `spice/` | the subtractor, the sequencer's co-simulation wrapper and the top level |
| `rtl/` | the sequencer and its wrapper for the Verilator co-simulation |
| `flow/` | the sequencer's configuration, constraints and per-corner slack script for the stock OpenROAD flow |
| `model/` | the cycle model and the stimuli of its block runs |
| `benches/` | ngspice testbenches, one for each bench of `signoff/bunstim.toml`, and the harnesses that they share |
| `tools/` | the measurement of the whole-channel benches, the model bench, the flow's figures, the datasheet, the plot of `make typ` and the layout picture |
| `tests/` | unit tests of the measurement, their cases, the sequencer testbench and the planted faults |
| `doc/` | the datasheet, the design review table, notes on design failures, the plots and the array's group map |
| `signoff/` | the sign-off configurations, their locked limits, the crossings configuration and the pending list |
