# Drawn comparator in the channel's thresholds bench

With the drawn comparator extracted, the thresholds bench puts the outer thresholds 0.3 to 0.94 mV further out than with the schematic comparator, while comparator_layout sees under 0.07 mV. We ran the channel with the comparator's layout key added to a copy of signoff/bunstim.toml, without mismatch (`signoff sim ... thresholds --samples 0`).

| Run | Corner | Schematic m75, p75 (mV) | Drawn m75, p75 (mV) | Shift m75, p75 (mV) |
|---|---|---|---|---|
| thresholds, reltol 1e-3 | tt | -1.95, -1.17 | -2.27, -0.70 | -0.31, +0.47 |
| thresholds, reltol 1e-3 | ff_hot | -5.70, +2.11 | -6.17, +3.05 | -0.47, +0.94 |
| thresholds, reltol 1e-4 | tt | -1.95, -1.33 | -2.27, -0.70 | -0.31, +0.63 |
| thresholds, reltol 1e-4 | ff_hot | -5.86, +2.27 | -6.17, +3.20 | -0.31, +0.94 |

The bench resolves 0.16 mV. The drawn comparator gave the same thresholds at both tolerances, so the shift is not the floating store nodes' tolerance error.

## Where comparator_layout differs from the channel

comparator_layout stores once and then bisects over twelve strobes on the same store, with the tap already at the outer level. In the channel every decision follows its own store, the tap goes from the centre to T2 or T6 and then to the outer tap, and the outer threshold is read at the third strobe after two decisions that went the same way.

We rewrote comparator_layout's control section to run the channel's windows (8 us period, CHEN, MEAS at 2 us, taps at 4.5, 5.0 and 5.5 us, strobes 250 ns after each, decision at the third strobe, ten bisection steps). The sources and their impedances are those of comparator_layout. SUB follows MEAS, so it sits at the middle during the store as the subtractor's output does.

| Window bench | Corner | Schematic m75, p75 (mV) | Drawn m75, p75 (mV) | Shift m75, p75 (mV) |
|---|---|---|---|---|
| three strobes, as the channel | tt | -0.06, -0.37 | -0.18, +0.18 | -0.12, +0.55 |
| three strobes, as the channel | ff_hot | -0.02, -0.84 | -0.21, +0.18 | -0.20, +1.02 |
| third strobe only | tt | -0.06, -0.02 | -0.18, +0.18 | -0.12, +0.20 |
| third strobe only | ff_hot | -0.02, +0.02 | -0.29, +0.29 | -0.27, +0.27 |

The window bench reproduces the channel's shift within its resolution. Two parts add up:

- With a single strobe, the drawn comparator is 0.12 to 0.27 mV further out at both thresholds. Removing every wiring capacitor from the extraction takes this to -0.12 and -0.04 mV at ff_hot, but removing any one group alone (XP and XN, PA and PB, INP, INN, MID, TAIL, or the 15 fF between INP and STORE) leaves the -75 mV figure unchanged.
- With the channel's strobe history, the schematic comparator's +75 mV threshold moves by -0.37 mV at tt and -0.84 mV at ff_hot, and the drawn comparator's does not move. The drawn netlist with all its wiring capacitors removed moves again (-0.96 mV at ff_hot), and removing only the LA and LB wiring gives -0.06 mV. The balanced wiring on the latch nodes dilutes a load that depends on the previous decision, so the drawn comparator carries less of this error than its schematic.

Most of the +0.94 mV at +75 mV in the channel is therefore the schematic comparator's own history error, which the drawn comparator does not have. Drawing the layout to match it would make the comparator worse, so the layout is unchanged.
