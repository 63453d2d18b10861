# Drawn comparator against its schematic

The comparator is drawn by layout/bunstim_comparator.tcl as one row of generator devices, each in its own guard ring, under a channel of metal3 tracks. Every pin rises on its own metal2 stub (metal4 for the capacitor plates) to the track of its net. The offset store cancels the chain's offset but not the preamplifier's or the latch's, so any wiring imbalance on PA/PB, XA/XB or LA/LB adds a threshold error of its own. The comparator_layout bench shows it as the drawn comparator's outer thresholds minus those of a renamed copy of its schematic, with no mismatch drawn, against 0.3 mV.

## First cut

The first cut placed the store section, the latch and the SR latch in one direction with no mirroring, and took the tracks in an arbitrary order. It passed DRC and LVS, and its extraction showed these imbalances:

- XN coupled 4.0 fF to MID and XP 0.4 fF, because the MID stub of MZP ran 0.9 um beside the XN stub of MZN for about 70 um. XN also coupled 1.3 fF to INP across the gap between CSP and CSN.
- LA coupled 3.9 fF to SRC and LB none, XA coupled 3.9 fF to CLK and XB 1.2 fF, and PA coupled 7.2 fF to MID and PB 0.2 fF.

The comparator_layout bench at ff_hot gave a shift of +0.31 mV at -75 mV and +0.63 mV at +75 mV, so both project rows failed.

## Fix

- The store section (dummy, CSP, MZP, the input pair, MZN, CSN, dummy) is mirrored about the middle of the pair, with CSN and its dummy flipped, so XP and XN meet mirror images of each other's neighbours.
- The input pair is A B B A A B B A in units of W = 8 um, and the units alternate in direction so that every drain stub faces a drain stub of the other side.
- The latch and the SR latch are each mirrored about their own middle, with a spacer of 3 um at the ends of each section.
- Each differential pair runs in adjacent tracks between two supply tracks, and both tracks of a pair span the same length. A track that reaches into the store section is made symmetric about its axis.

After the fix the extraction gives these totals:

| Pair | Total capacitance | Mutual |
|---|---|---|
| XP, XN | 121.35, 121.42 fF | 9.10 fF |
| PA, PB | 105.03, 105.54 fF | 41.72 fF |
| XA, XB | 33.64, 33.49 fF | 3.91 fF |
| LA, LB | 91.47, 92.26 fF | 6.35 fF |

Q and QB stay unequal (57.3 and 78.0 fF), because QB alone drives the output inverter.

| Run (`signoff sim signoff/bunstim_comparator.toml comparator_layout --samples 0`, drawn comparator extracted) | shift_m75_mv | shift_p75_mv |
|---|---|---|
| ss_cold | -0.029 | 0.000 |
| ff_hot | -0.068 | +0.010 |

An intermediate version with the mirroring but with unequal track spans for the pairs gave -0.303 mV at -75 mV at ff_hot. The PB track was about 14 um longer than the PA track, because both reach into the store section and were made symmetric about its axis from different ends.

## Tolerance of the floating store nodes

XP and XN float after the store, so the simulator's error on their charge accumulates over the strobes. At the configuration's reltol of 1e-3 a check in which the tap was raised by 4 mV moved the -75 mV threshold by 0.78 mV, where 1 mV is expected. At reltol 1e-4 and 1e-5 it moved 0.93 mV, and both tolerances gave the same thresholds. The two comparator benches therefore set reltol = 1e-4 in their own decks.
