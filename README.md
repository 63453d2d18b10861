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

All figures come from the schematic with junction areas and estimated wire loads, since no layout is drawn yet. The table follows the first whole run at every corner.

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
| `benches/` | ngspice testbenches, one for each bench of `signoff/bunstim.toml` |
| `tools/` | the measurement of the whole-channel benches and the plot of `make typ` |
| `tests/` | unit tests of the measurement, their cases and the sequencer testbench |
| `doc/` | the design review table and notes on design failures |
