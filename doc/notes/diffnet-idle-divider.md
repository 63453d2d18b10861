# VCM divider on between pulses

With EN and MEAS low, the first difference network still drew 2.8 uA from VDDM at tt (hand transient), which is most of the 5 uA budget of the idle_current row. The op-amp, string and preamplifier were off, but the VCM divider (two 400 kOhm segments) sat across VDDM with no switch.

The network now has an EN port, driven by the chain enable, and a PMOS switch (W = 40, L = 0.18) between VDDM and the upper segment. A switch at the bottom of the divider would not have been enough, because VDDM would still reach the reference-side input end through the upper segment, R2 and R1, and that end is held at VSS while MEAS is low. With the bottom end opened by hand, that path still carried 1.6 uA. The switch has an on-resistance of about 110 Ohm, which moves VCM by 0.02% (0.15 mV at the subtractor output at tt). L = 0.15 was not used, because at ff_hot it leaks 0.4 uA in the off state.

In the same transient with EN low, the network now draws 16 pA at tt, 9 pA at ss_cold and 2.2 nA at ff_hot. After EN rises, the divider node settles to 0.1% in 1.8 us at tt (1.9 us at ss_cold, 1.7 us at ff_hot), well before the first strobe 4.5 us later. That is about seven time constants of the 1 pF decoupling capacitor against the node's 160 kOhm. opamp_ac keeps its phase margin of 72, 78 and 66 degrees at tt, ss_cold and ff_hot.
