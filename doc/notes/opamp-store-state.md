# Op-amp phase margin in the store state

While the chain stores its offset (CHEN high, MEAS low) the store switches tie both preamplifier gates and the tap to the string centre. The subtractor output (SUB) then drives the whole 1 pF store capacitor into MID, where in the window it sees that capacitor only in series with a floating gate. The op-amp wakes in this state and must settle to the value that is stored, so opamp_ac now runs both states at every corner and prints the worse as pm_deg.

The bench takes MID and the tap from the string itself (bunstim_ladder, about 130 kOhm at MID) with the top level's wire estimates, in place of the ideal mid-rail source that stood there before. The measure state reads the same with either.

## Results

One run each on the schematics, no mismatch, on the tree of 8c14a5a.

| State | tt | ss_cold | ff_hot |
|---|---|---|---|
| measure (MEAS high), degrees | 71.65 | 77.80 | 64.86 |
| store (MEAS low), degrees | 66.44 | 72.50 | 60.09 |
| store, unity-gain frequency | 0.630 MHz | 0.623 MHz | 0.641 MHz |

The store state meets the 60 degree row by 0.09 degree at ff_hot. With an ideal source at MID it reads 59.33 degrees there, so the string's own impedance is part of the margin.

## Trials at ff_hot

These were run on copies of the bench's netlist from the tree of 7ee8686, before the comparator's estimated wire loads were dropped, and none of them is in the tree.

| Change | Measure state | Store state |
|---|---|---|
| none | 64.83 | 60.09 |
| 2 kOhm in series with the comparator's SUB input | 64.84 | 60.13 |
| 20 kOhm in series with the comparator's SUB input | 64.85 | 60.49 |
| compensation capacitor 30 by 30 um raised to 33 by 33 um | 68.67 | 64.52 |
| zero-nulling resistor length 80 um raised to 120 um | 70.71 | 65.56 |

A series resistor does little, because the loop crosses over near 0.64 MHz, where 1 pF is about 250 kOhm. A longer zero-nulling resistor gains 5.5 degrees in both states without lowering the crossover, but it moves the op-amp's settling and the thresholds, which these trials did not rerun.
