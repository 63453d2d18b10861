# Cascode gate too high

The first dac_high run at tt (schematic, vhv = 4.5 V) met full scale but put the cascode gate at 1.82 V, so CS sat at 0.64 V and the cells at 0.58 V. That took 0.25 V of the compliance budget away from the electrode. The replica diode MNB (W = 0.5 um, L = 4 um) ran at too much overdrive. We shortened it to L = 2 um, which gives a gate of 1.52 V at tt and 1.55 V at ss_cold, with CS at 0.40 V and 0.36 V.
