# bunstim

bunstim is a biphasic current stimulator channel with hybrid charge balancing for an implantable facial-nerve stimulator, on SKY130. An H-bridge on 4.5 to 5.5 V drives the electrode with a binary-weighted current DAC (1.4 mA or 350 uA full scale). After every pulse a subtractor, a threshold string and a comparator on 1.8 V measure the charge left on the electrode, and a SystemVerilog sequencer removes it by electrode shorting, offset regulation or pulse modulation.

The blocks are being brought up one by one. The table of results will follow once the whole channel runs.

## Use

```
make typ     # whole channel at typical, three pulses into 1 kOhm + 10 nF
make test    # unit tests, the sequencer testbench and signoff run on every configuration
```

The project needs the sign-off command `signoff`, ngspice with d_cosim and Icarus Verilog, xschem and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Rows that are not met yet stand in `signoff/pending` with their reason.
