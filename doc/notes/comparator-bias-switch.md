# Comparator bias switch without overdrive

The first comparator opened its bias path with a PMOS switch between the IB pin and the diode node BP. In the hand strobe test at tt the preamplifier tail carried about 0.2 uA in place of 2.5 uA, because BP sits near 0.7 V and the PMOS switch, with its well at VDDM, had almost no overdrive there. The switch is now an NMOS gated by EN, as in the op-amp. With EN low it opens, the pull-up takes BP to VDDM and the DAC's sink pulls IB to VSS, so the comparator draws nothing.
