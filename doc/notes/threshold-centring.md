# Thresholds centred on the chain's draw through STIM

Without mismatch the seven thresholds shared an offset of -1.5 mV at tt and -1.8 mV at ff_hot, on top of the ratiometric shift of the string at the supply corners. Most of it comes from the current that the difference network draws through STIM while MEAS is high. R1 runs from STIM to the op-amp's inverting input, which sits near 0.19 V, so about 0.9 uA flows from the chain into the electrode. The chain reads STIM, which is the electrode's voltage plus the drop across its 1 kOhm, and the same current charges the 10 nF between the reading of the residual before MEAS and the strobe. The equal current into RET drops under 0.02 mV on the 20 Ohm of the short.

## Cause

We split the offset with two copies of the thresholds bench under build/, at every corner without mismatch (schematic comparator, the op-amp with its 120 um zero-nulling resistor). The first prints the drop across the electrode's resistor and the change of the electrode's voltage since the residual was read, each at the decision that sets the threshold. The second has the resistor at 1 Ohm and the capacitor at 10 uF, so neither term is left. The figures are means over the seven thresholds, as threshold errors, which removes the ratiometric part.

| Part (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Drop across the 1 kOhm | -0.94 | -0.80 | -1.11 |
| Drift of the 10 nF up to the decision | -0.35 | -0.30 | -0.41 |
| The rest (1 Ohm and 10 uF) | -0.26 | +0.61 | -0.41 |
| Sum | -1.55 | -0.48 | -1.93 |
| Thresholds bench | -1.46 | -0.41 | -1.80 |

The sum agrees with the bench within its 0.16 mV bisection step. The drop follows the inverting input's voltage minus the residual, so at tt it is 1.32 mV at the -75 mV threshold and 0.55 mV at +75 mV, which also spreads the thresholds out by about 0.5%. The drift is 0.28 mV at the 0 mV threshold, which is read at the first strobe, and up to 0.52 mV at the outer ones, read at the third.

The rest changes with the corner and even its sign. At tt and ff_hot it matches what the comparator with its own store gives alone in the window bench of `comparator-channel-thresholds.md` (-0.21 and -0.43 mV, the mean of its two outer thresholds), so it is the comparator's own error, charge injection of its store switches included. We did not split it further at ss_cold.

## Fix

The drop and the drift are fixed errors of the design at the nominal load, where every threshold row is read, so the string is centred on them. RSHIFT (two res_high_po units of 0.69 by 0.935 um in parallel, about 460 Ohm) places MID 4.5 mV above the T4 tap, and the unit above MID is shortened by the same resistance (RCENTRE, 19.16 um), so the tap spacing and the string's total are unchanged. The comparator weighs each tap against MID and the subtractor inverts, so every threshold moves up by 4.5 mV over the chain's gain of 3.98, which is about 1.2 mV (1.18 mV at tt in the bench).

We first centred on the whole common offset at tt and ff_hot, with RSHIFT at 1.92 um (1.78 mV at tt). With the drawn comparator extracted, that left the +75 mV threshold at ff_hot at +7.47 mV against 8 mV (three sigma of 30) and the -75 mV one at -6.09 mV, because the drawn comparator puts the +75 mV threshold there 1.4 mV higher than its schematic does (mean of 30 samples). The shift of 1.2 mV lies between the load parts at ss_cold and tt (1.10 and 1.29 mV) and splits that pair about evenly.

A single unit at the kit's shortest length does not fit. At 0.54 um it is about 780 Ohm, mostly contact, because the kit's end resistance carries a voltage term that grows as 1/L, and it moved the thresholds by 1.83 mV at tt. Two units in parallel also average the mismatch of their contacts.

## Other loads

The centring is exact only at 1 kOhm + 10 nF. The drop scales with the electrode's resistance (0.94 mV per kOhm at tt) and the drift with the inverse of its capacitance (0.35 mV at 10 nF). For an electrode scaled by k (R times k, C divided by k) the chain reads about 1.3 k mV high at tt, so after the centring the common error of the thresholds is about 1.2 - 1.3 k mV plus the comparator's part. That is +0.9 mV at k = 0.2 and -2.2 mV at k = 2.6, where it was -0.3 and -3.4 mV before.

## Runs

| Run | Corner | m75 | m50 | m25 | 0 | p25 | p50 | p75 |
|---|---|---|---|---|---|---|---|---|
| thresholds, before | tt | -1.80 | -1.64 | -1.95 | -1.17 | -1.17 | -1.33 | -1.17 |
| thresholds, before | ss_cold | +3.05 | +1.95 | +0.55 | -0.08 | -1.48 | -2.89 | -3.98 |
| thresholds, before | ff_hot | -5.86 | -4.30 | -4.14 | -1.02 | +0.23 | +0.70 | +1.80 |
| 1 Ohm and 10 uF, before | tt | -0.08 | -0.08 | -0.55 | -0.08 | -0.08 | -0.39 | -0.55 |
| 1 Ohm and 10 uF, before | ss_cold | +4.61 | +3.20 | +1.80 | +0.70 | -0.55 | -2.11 | -3.36 |
| 1 Ohm and 10 uF, before | ff_hot | -3.67 | -2.58 | -2.42 | -0.08 | +1.48 | +1.64 | +2.73 |
| thresholds, one 0.54 um unit | tt | -0.23 | +0.08 | -0.23 | +0.86 | +0.86 | +0.55 | +0.70 |
| thresholds, one 0.54 um unit | ff_hot | -4.14 | -2.58 | -2.42 | -0.08 | +2.27 | +2.73 | +3.83 |
| thresholds, two 1.92 um units | tt | -0.08 | +0.08 | -0.23 | +0.70 | +0.70 | +0.55 | +0.55 |
| thresholds, two 1.92 um units | ss_cold | +4.77 | +3.52 | +2.27 | +1.64 | +0.23 | -1.17 | -2.27 |
| thresholds, two 0.935 um units | tt | -0.70 | -0.55 | -0.70 | +0.08 | +0.08 | -0.08 | -0.08 |

Errors are in mV, from `signoff sim CONFIG thresholds --corner C --samples 0` on the schematic, where CONFIG is a copy of signoff/bunstim.toml with the bench copies added.
