# bunstim

bunstim is a biphasic current stimulator channel with hybrid charge balancing for an implantable facial-nerve stimulator, delivered as SKY130 IP. An H-bridge on 4.5 to 5.5 V drives the working electrode (STIM) against the return electrode (RET) with a binary-weighted current DAC of 1.4 mA or 350 uA full scale. After every pulse a subtractor, a threshold string and a comparator on 1.8 V measure the voltage left on the electrode, and a SystemVerilog sequencer removes it by electrode shorting, offset regulation or pulse modulation.

```
             VHV                                     VDDM
              |                                        |
   TOPS/TOPR  +--------------------+     STIM   +-----------------+   SUB   +------------+
   BOTS/BOTR -| bunstim_hbridge    |---+--------| bunstim_        |-------->| bunstim_   |--> COMP
   SHS/SHR    | top, bottom, short |   |  RET   | subtractor      |         | comparator |
              | switches, cascode  |---|--+-----| (opamp, diffnet)|   TAP   |            |<-- CCLK
              +---------+----------+   |  |     +-----------------+  +----->|            |
                        | CS           | 1k 10n                      |      +------------+
              +---------+----------+   |  |                  +-------+------+
  ST0..STPM  -| bunstim_dac        |   +--+ electrode        | bunstim_     |<-- T1..T7
  RANGE      -| bunstim_array      |<-- IREF (50 uA)         | ladder       |
              +--------------------+                         +--------------+
                        ^                                            ^
                        +---------------- bunstim_seq ---------------+
                              (Icarus through d_cosim, kit buffers on VDDD)
                              CLK, RST_N, EN, CODE[2:0], RANGE in; Q[2:0], SPM1, SPM0, SPI out
```

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, since no block is drawn yet. Unless a row says otherwise it is the worst over tt, ss_cold and ff_hot in one whole `signoff run` of this tree (`build/signoff/bunstim/spec/table.md`). The corners are tt (27 C, 1.8 V, VHV 5 V), ss_cold (0 C, 1.71 V, VHV 4.5 V) and ff_hot (70 C, 1.89 V, VHV 5.5 V).

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| High-range full scale, code 111, VHV 4.5 V | 1.33 to 1.47 mA | 1.362 to 1.376 mA | dac_high | met on the schematic, layout not drawn |
| High-range droop over the phase | under 2% | 0.29% | dac_high, ff_hot | met on the schematic, layout not drawn |
| Low-range full scale, code 111 | 332.5 to 367.5 uA | 344.1 to 360.8 uA | dac_low | met |
| Charge mismatch, high range, code 111, 20 mismatch samples | within 1% | 0.16 to 0.20% | balance, every corner | met |
| Charge mismatch, low range, code 001, 20 mismatch samples (own row) | within 1% | -0.43 to -0.32% | balance_low, every corner | met |
| Threshold error, three sigma of 30 mismatch samples, at tt | 8 mV | -4.44 mV (at -75 mV) | thresholds | met, and the 5 mV stretch too |
| Threshold error at ss_cold and ff_hot, 30 mismatch samples (own rows) | 8 mV | -8.92 mV at -75 mV (ff_hot), -7.14 mV at +75 mV (ss_cold), the other five within 7 mV | thresholds | -75 mV missed, pending |
| Codes for -65, -10, +35 and +85 mV | 001, 011, 101, 111 | 001, 011, 101, 111 | classify | met |
| Largest charge left after a cycle, three pulses from 0 mV | 100 pC | 11.9 pC at tt, 13.5 pC at ff_hot | channel | met |
| Residual after three cycles from +85 mV | within 25 mV | 2.1 mV | converge_p85, ss_cold | met |
| Residual after three cycles from -65 mV | within 25 mV | -0.9 mV | converge_m65, tt | met |
| Measurement-chain power while active, tt | 80 uW | 65.4 uW | chain_power | met |
| Op-amp phase margin with its load | 60 degrees | 65.8 degrees | opamp_ac, ff_hot | met |
| Current between pulses (stretch) | 5 uA | 10.9 to 17.8 uA | idle | missed, gates nothing |
| Sequencer testbench failures and unknowns after reset | 0 | 0 and 0 | logic | met |
| Model agreement, routed sequencer slack and violations | | not built | | pending |

Nearly all of the current between pulses is drawn from VHV by the cascode gate stack and its mirror, which have no enable yet. The outer thresholds move 3.75 mV with a 5% supply because the string is ratiometric, which is what decides the miss at ff_hot (see `doc/notes/threshold-m75-ff-hot.md`).

![Electrode current and voltage over three pulses at tt](doc/channel_tt.png)

The plot is written by `make typ` (`tools/plot_channel.py` on the channel bench at tt, schematic) and copied to `doc/`. In each cycle the cathodic phase, the gap and the anodic phase are followed by the window in which RET is grounded and the residual is read, and then by the action that the code selects. From 0 mV every window latches code 100 and shorts the electrode.

### Recorded runs

These runs have no row. `make records` makes them at every corner; the figures here are at tt, schematic.

| Run | Case | Result |
|---|---|---|
| reset_hold | RST_N held 80 us from the gap of a 111 pulse, EN low | -9.5 pC left 100 us after the reset, STIM down to -0.12 V while the shorts discharge 1.4 V |
| en_drop | EN low after code 111 from +85 mV | 0.3 pC left 100 us later; the owed pulse modulation is dropped and the shorts close |
| classify_low | the four residuals in the low range | 001, 011, 101, 111 |
| vhv_ramp | VHV ramped from 0 to 5 V over 200 us with EN high | up to 529 mV left, which is why EN must stay low until VHV is in range |

### Run times

The whole CI run (build, unit tests, sequencer testbench and `signoff run`) took 29 minutes on 8 cores, on a clean clone of the tree that added the threshold rows at the extreme corners. One whole-channel cycle (45 us) at ss_cold takes about 50 s of one ngspice thread (`signoff sim ... channel --corner ss_cold`, three cycles in 151 s).

## Use

A fresh clone needs two commands:

```
python3 -m pip install -r requirements.txt && make typ   # whole channel at typical, three pulses into 1 kOhm + 10 nF
make test                                               # unit tests, sequencer testbench, signoff run on every configuration
```

`make typ` prints the code latched in each window and the charge left after each cycle, and writes the electrode current and voltage to `build/typ/channel_tt.png`. `make corners`, `make mc` and `make records` run the longer sweeps and recorded cases one bench at a time.

The project needs these tools on the machine:

- `signoff`, the sign-off command. `make test` runs `signoff run` whole on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason.
- ngspice 45 with XSPICE d_cosim and Icarus Verilog built with libvvp, since the sequencer runs inside the analog simulation.
- xschem, and the SKY130 PDK under `$PDK_ROOT`.
- Python 3 with numpy and matplotlib (`requirements.txt`).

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
| `spice/` | the subtractor, the sequencer's co-simulation wrapper and the top level |
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches, one for each bench of `signoff/bunstim.toml`, and the harnesses that they share |
| `tools/` | the measurement of the whole-channel benches and the plot of `make typ` |
| `tests/` | unit tests of the measurement, their cases and the sequencer testbench |
| `doc/` | the design review table and notes on design failures |
