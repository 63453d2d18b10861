# Op-amp phase margin in the store state

While the chain stores its offset (CHEN high, MEAS low) the store switches tie both preamplifier gates and the tap to the string centre. The subtractor output (SUB) then drives the whole 1 pF store capacitor into MID, where in the window it sees that capacitor only in series with a floating gate. The op-amp wakes in this state and must settle to the value that is stored, so opamp_ac runs both states at every corner and prints the worse as pm_deg.

The bench takes MID and the tap from the string itself (bunstim_ladder, about 130 kOhm at MID) with the top level's wire estimates, in place of an ideal mid-rail source. The measure state reads the same with either.

## Mend

With the 80 um zero-nulling resistor (RZ, about 40 kOhm) the store state met the 60 degree row by only 0.09 degree at ff_hot. With an ideal source at MID it read 59.33 degrees there, so the string's own impedance was part of that margin. RZ is now 120 um long, about 60 kOhm. This moves the left half-plane zero down towards the crossover and gains 5 to 9 degrees in both states, while the crossover itself rises slightly. The store state keeps 5.6 degrees above the row at ff_hot.

The results below are one opamp_ac run each on the schematics, no mismatch, on the tree of f8596e0 and on the same tree with the longer RZ.

| State | RZ | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| measure (MEAS high), degrees | 80 um | 71.65 | 77.80 | 64.86 |
| store (MEAS low), degrees | 80 um | 66.44 | 72.50 | 60.09 |
| measure (MEAS high), degrees | 120 um | 79.05 | 86.87 | 70.74 |
| store (MEAS low), degrees | 120 um | 73.28 | 80.82 | 65.56 |
| store, unity-gain frequency | 120 um | 0.648 MHz | 0.652 MHz | 0.651 MHz |

We did not go further. At 140 um the store state reads 68.22 degrees at ff_hot, but the measure state passes 91 degrees at ss_cold and the 300 mV step of `subtractor-settling.md` took 2.09 us to settle there.

## Effect on the rest of the chain

Each figure is one `signoff sim` run of the bench at the corner, no mismatch, before and after the change.

| Bench | Corner | RZ 80 um | RZ 120 um |
|---|---|---|---|
| chain_power, active power | tt | 65.47 uW | 65.47 uW |
| classify, codes for -65, -10, +35 and +85 mV | tt | 001, 011, 101, 111 | 001, 011, 101, 111 |
| 300 mV step to 0.1% after MEAS (hand transient) | tt, ss_cold, ff_hot | 1.92, 1.76, 1.65 us | 1.95, 1.97, 1.77 us |

The thresholds bench resolves 0.156 mV, so every move in the table below is one or two steps of its bisection. The -75 mV threshold at ff_hot moved by one step, to -5.86 mV. Under mismatch it has the least margin of the seven. A 30-sample run at ff_hot with the 120 um resistor reads -7.58 mV at three sigma against 8 mV (thr_m75_corners), where the CI run of the README gave -7.40 mV on an older tree. The other six read within 6.0 mV.

| Threshold error (mV) | tt, 80 um | tt, 120 um | ff_hot, 80 um | ff_hot, 120 um |
|---|---|---|---|---|
| -75 mV | -1.95 | -1.80 | -5.70 | -5.86 |
| -50 mV | -1.80 | -1.64 | -4.30 | -4.30 |
| -25 mV | -1.95 | -1.95 | -3.98 | -4.14 |
| 0 mV | -1.17 | -1.17 | -1.02 | -1.02 |
| +25 mV | -1.17 | -1.17 | 0.39 | 0.23 |
| +50 mV | -1.17 | -1.33 | 0.86 | 0.70 |
| +75 mV | -1.17 | -1.17 | 2.11 | 1.80 |

## Trials that were not taken

These were run at ff_hot on copies of the bench's netlist from the tree of 7ee8686, before the comparator's estimated wire loads were dropped.

| Change | Measure state | Store state |
|---|---|---|
| none | 64.83 | 60.09 |
| 2 kOhm in series with the comparator's SUB input | 64.84 | 60.13 |
| 20 kOhm in series with the comparator's SUB input | 64.85 | 60.49 |
| compensation capacitor 30 by 30 um raised to 33 by 33 um | 68.67 | 64.52 |

A series resistor does little, because the loop crosses over near 0.64 MHz, where 1 pF is about 250 kOhm. The larger compensation capacitor gains less than the longer RZ and costs 21% more MIM area.
