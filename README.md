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

The DAC and sink unit array (bunstim_array) is drawn and extracted, capacitance only, and the full-scale and droop rows run on its extraction. Every other block is simulated from its schematic, with junction areas and estimated wire loads. Unless a row says otherwise a figure is the worst over tt, ss_cold and ff_hot in one whole CI run (`.ci/run`) on a clean clone of this tree, read from `build/signoff/bunstim/spec/table.md`. The corners are tt (27 C, 1.8 V, VHV 5 V), ss_cold (0 C, 1.71 V, VHV 4.5 V) and ff_hot (70 C, 1.89 V, VHV 5.5 V).

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| High-range full scale, code 111, VHV 4.5 V | 1.33 to 1.47 mA | 1.3928 to 1.3942 mA | dac_high, array extracted | met |
| High-range full scale under mismatch, 20 samples at tt (own row) | 1.33 to 1.47 mA | 1.3766 to 1.4113 mA | dac_high, array extracted | met |
| High-range droop over the phase | under 2% | 0.30% | dac_high, ff_hot, array extracted | met |
| Array alone, three bit groups, 50 uA into the reference | 1.33 to 1.47 mA | 1.3608 to 1.3700 mA | array_fs, extracted | met |
| Low-range full scale, code 111 | 332.5 to 367.5 uA | 354.1 to 363.2 uA | dac_low | met |
| Charge mismatch, high range, code 111, 20 mismatch samples | within 1% | 0.17 to 0.22% | balance, every corner | met |
| Charge mismatch, low range, code 001, 20 mismatch samples (own row) | within 1% | -0.42 to -0.30% | balance_low, every corner | met |
| Threshold error, three sigma of 30 mismatch samples, at tt | 8 mV | -3.44 mV (at -75 mV) | thresholds | met, and the 5 mV stretch too |
| Threshold error at ss_cold and ff_hot, 30 mismatch samples (own rows) | 8 mV | -7.40 mV at -75 mV (ff_hot), the other six within 5.9 mV | thresholds | met |
| Codes for -65, -10, +35 and +85 mV | 001, 011, 101, 111 | 001, 011, 101, 111 | classify | met |
| Largest charge left after a cycle, three pulses from 0 mV | 100 pC | 12.5 pC at tt, 14.0 pC at ss_cold | channel | met |
| Residual after three cycles from +85 mV | within 25 mV | 2.1 mV | converge_p85, ss_cold | met |
| Residual after three cycles from -65 mV | within 25 mV | -0.8 mV | converge_m65, tt | met |
| Measurement-chain power while active, tt | 80 uW | 65.5 uW | chain_power | met |
| Op-amp phase margin with its load | 60 degrees | 64.8 degrees | opamp_ac, ff_hot | met |
| Current between pulses (stretch) | 5 uA | 11.1 to 17.9 uA | idle | missed, gates nothing |
| Sequencer testbench failures and unknowns after reset | 0 | 0 and 0 | logic | met |
| Array layout: DRC (KLayout deck and Magic), LVS | clean, match | clean, match | bunstim_array | met |
| Model agreement, routed sequencer slack and violations | | not built | | pending |

Nearly all of the current between pulses is drawn from VHV by the cascode gate stack and its mirror, which have no enable yet. The outer thresholds move 3.75 mV with a 5% supply because the string is ratiometric, so the -75 mV threshold at ff_hot keeps a mean of -5.69 mV over its 30 samples and misses our own 7 mV aim by 0.4 mV while it meets the 8 mV limit (see `doc/notes/threshold-m75-ff-hot.md`). The chain stores its own offset at the start of every window, with its inputs held at VSS, on two coupling capacitors ahead of the comparator's preamplifier.

Full scale is held by a replica of the output path in the reference branch: the reference cells' drains run through their own cascode, on the shared cascode's gate, and an always-on steering switch, so they sit near the output cells' drains at every corner (`doc/notes/reference-drain-voltage.md`). The array alone reads about 2% lower than the channel, because its bench diode-connects the reference as its locked row describes, with the reference drains near 0.69 V.

![Electrode current and voltage over three pulses at tt](doc/channel_tt.png)

The plot is written by `make typ` (`tools/plot_channel.py` on the channel bench at tt, array extracted) and copied to `doc/`. In each cycle the cathodic phase, the gap and the anodic phase are followed by the window in which RET is grounded and the residual is read, and then by the action that the code selects. From 0 mV every window latches code 100 and shorts the electrode.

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

Each is a patch in `tests/faults/` that signoff applies to a copy of the project. Neither is a switch in the product.

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| top_switch_early | the top-switch input stage wired to the phase's bottom-switch control, so the top switch closes a tick ahead of the current | row charge_mismatch (balance) | 1.35 to 1.80% in all 60 samples, against 1% |
| array_unit_on_wrong_bit | one bit 2 unit strapped to bit 1's drain in the layout script | LVS of bunstim_array | bit 1 has one unit too many |

### Crossings and recorded runs

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that the corners leave out: ff_hot_low (ff, 70 C, 1.71 V, VHV 4.5 V), ss_cold_passives_low (ss, 0 C, 1.71 V, resistors and capacitors low) and ff_hot_passives_high (ff, 70 C, 1.89 V, resistors and capacitors high). The figures below are from one run of each bench at each crossing, with the array extracted. A trial with doubled preamplifier loads raised chain_power at ss_cold_passives_low to 84.1 uW, over the 80 uW set at typical, and was withdrawn (`doc/notes/threshold-m75-ff-hot.md`).

| Bench | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|
| dac_high, full scale at 4.5 V | 1.395 mA | 1.393 mA | 1.394 mA |
| dac_low, full scale | 356.0 uA | 354.1 uA | 363.2 uA |
| balance, charge mismatch, no mismatch drawn | 0.24% | 0.21% | 0.19% |
| opamp_ac, phase margin | 65.1 degrees | 64.0 degrees | 78.1 degrees |
| chain_power | 64.0 uW | 64.7 uW | 67.2 uW |
| thresholds, worst of seven, no mismatch drawn | -5.08 mV (+75 mV) | -4.77 mV (+75 mV) | -4.14 mV (-75 mV) |
| classify | 001, 011, 101, 111 | 001, 011, 101, 111 | 001, 011, 101, 111 |

The records below have no row. `make records` makes them at every corner; the figures here are at tt, from one run each with the array extracted.

| Run | Case | Result |
|---|---|---|
| reset_hold | RST_N held 80 us from the gap of a 111 pulse, EN low | -9.6 pC left 100 us after the reset, STIM down to -0.12 V while the shorts discharge 1.4 V |
| en_drop | EN low after code 111 from +85 mV | 0.3 pC left 100 us later; the owed pulse modulation is dropped and the shorts close |
| classify_low | the four residuals in the low range | 001, 011, 101, 111 |
| vhv_ramp | VHV ramped from 0 to 5 V over 200 us with EN high | fails: the transient stops at 50.7 us (VHV 1.27 V), because the reference replica is starved while VHV is low (`doc/notes/vhv-ramp-reference.md`). Before the replica it left up to 529 mV, which is why EN must stay low until VHV is in range |

### Run times

The whole CI run (build, layout, unit tests, sequencer testbench and `signoff run` on both configurations) took 2239 s (37 minutes) on 8 cores, on a clean clone in a folder whose path has capitals. Of that, the channel's rows took 1694 s and its planted fault 479 s (60 balance runs under the fault), and the array's configuration under a minute. In that run the three-cycle channel bench at ss_cold took 109 s of one ngspice thread (about 36 s a cycle of 45 us), read from the file times of its run folder.

## Use

A fresh clone needs two commands:

```
python3 -m pip install -r requirements.txt && make typ   # whole channel at typical, three pulses into 1 kOhm + 10 nF
make test                                               # unit tests, sequencer testbench, signoff run on every configuration
```

`make typ` prints the code latched in each window and the charge left after each cycle, and writes the electrode current and voltage to `build/typ/channel_tt.png`. `make layout` draws the array into `build/layout/`, and `make pex` extracts it and reruns dac_high on the extraction. `make corners`, `make mc`, `make crossings` and `make records` run the longer sweeps and recorded cases one bench at a time.

The project needs these tools on the machine:

- `signoff`, the sign-off command. `make test` runs `signoff run` whole on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason.
- ngspice 45 with XSPICE d_cosim and Verilator, since the sequencer runs inside the analog simulation as a Verilator model built by ngspice's vlnggen script (`make rtl`). Icarus Verilog runs the sequencer's own testbench.
- xschem, Magic, netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`.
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
| `benches/` | ngspice testbenches, one for each bench of `signoff/bunstim.toml`, and the harnesses that they share |
| `tools/` | the measurement of the whole-channel benches, the plot of `make typ` and the layout picture |
| `tests/` | unit tests of the measurement, their cases, the sequencer testbench and the planted faults |
| `doc/` | the design review table, notes on design failures, the plots and the array's group map |
| `signoff/` | the sign-off configurations, their locked limits, the crossings configuration and the pending list |
