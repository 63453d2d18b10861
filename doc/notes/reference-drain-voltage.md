# Full scale low from the reference drain voltage

The first cut gave 1.362 mA of high-range full scale at ss_cold on the schematic (dac_high, VHV 4.5 V), 2.7% under 1.4 mA before any layout. The reference cells were diode-connected, so their drains sat at the gate line (0.6 to 0.73 V), while the output cells sat behind a steering switch and the shared cascode at 0.31 to 0.66 V. The L = 2 um units have enough output conductance (about 7% per volt) that the difference in Vds showed up in full scale.

The reference branch now runs through its own replica of the output path, in bunstim_dac:

- MRC, a g5v0d10v5 cascode on the shared cascode gate VCG (now a port of bunstim_hbridge and bunstim_dac),
- MRS, a steering switch held on at VHV,
- then the two range switches, to DREF and DRL.

The gate line is still taken from the top of the stack, as in a wide-swing cascode mirror. At ff_hot with VHV at 5.5 V the cascode source (CS) sits at 0.72 V, about 60 mV above the gate line, so a cascode replica at the same current density leaves saturation and pulls the reference drains well below the outputs (1.417 mA with an 8 um replica, in a hand run of the dac_high deck at ff_hot and 5.5 V). MRC is run at about a quarter of the density instead (16 um at 50 uA), which gave 1.413 mA in the same hand run and 1.394 mA at ss_cold. The reference drains then sit about 60 mV above the output drains in the dac_high runs below.

Results after the change (dac_high and dac_low at VHV 4.5 V, one run a corner, schematic, no mismatch):

| Corner | Full scale, high range | Reference drain | Output drain | Full scale, low range |
|---|---|---|---|---|
| tt | 1.3930 mA | 0.408 V | 0.345 V | 355.7 uA |
| ss_cold | 1.3929 mA | 0.371 V | 0.314 V | 354.1 uA |
| ff_hot | 1.3943 mA | 0.451 V | 0.389 V | 363.2 uA |

Before the change the same runs gave 1.3617 mA at ss_cold and 1.4056 mA at ff_hot in the high range, and 360.8 uA at ff_hot in the low range. The replica costs no current of its own, because it carries the reference current.
