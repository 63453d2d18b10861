# Subtractor settling with a large input pair

The first op-amp had a 576 um2 input pair (W = 96, L = 6) to reach a 0.3 mV sigma offset. Its gate capacitance was 2.4 pF, and opamp_ac at tt gave only 60 degrees with 0.3 pF lead capacitors. Raising the phase-lead capacitors to 0.66 pF gave 72 degrees, but a hand transient at tt (75 mV residual) still had 6 mV of a 300 mV output step left 2.2 us after MEAS. Two slow terms caused it. The signal path itself had the time constant R2 C_lead (0.53 us). The tail node, which follows the input common mode, also kicked INP through the pair's gate capacitance, and INP recovers only through its 160 kOhm source.

Both terms scale with the pair's gate capacitance, so the pair is now 384 um2 and short (W = 192, L = 2, 1.3 pF), with 0.3 pF lead capacitors. opamp_ac gives 72, 78 and 66 degrees at tt, ss_cold and ff_hot, and the 300 mV step settles to 0.1% in 1.9 us at tt. This costs offset. A 30-sample hand run at tt gave 0.52 mV sigma at the op-amp input (1.6 mV at three sigma, against the 1.2 mV aim). About 0.3 mV sigma of that comes from the NMOS mirror. A longer mirror (L = 20) reduced it to 0.47 mV but brought the margin at tt down to 57 degrees, so it was not taken.

## Settling with the longer zero-nulling resistor

The zero-nulling resistor was later lengthened from 80 to 120 um for the store state (`opamp-store-state.md`), so we reran the step. The record subtractor_settle (`make records`) runs the subtractor, the string and the comparator as the thresholds bench does, with a +75 mV residual behind the electrode's 1 kOhm, MEAS 2 us after EN and the comparator held in reset on the centre tap. The electrode's 10 nF is raised to 1 uF to avoid reading its drift under the chain's draw as a settling error. The step is read to 0.3 mV (0.1%) of SUB's value 6 us after MEAS.

| RZ | tt | ss_cold | ff_hot |
|---|---|---|---|
| 80 um, time to 0.1% | 1.92 us | 1.76 us | 1.65 us |
| 120 um, time to 0.1% | 1.95 us | 1.97 us | 1.77 us |
| 120 um, error 2.2 us after MEAS | 0.14 mV | 0.03 mV | 0.02 mV |

Every corner settles well before the first strobe, 2.75 us after MEAS.
