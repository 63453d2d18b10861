# Metal1 area of the unused gate pads in the output stage

The kit's generator draws a gate contact at both ends of every finger. In the first drawing of the output stage the top pads were joined by the gate bar that carries each gate out to its stub, and the bottom pads were left as drawn. For the 1.8 V devices (L = 0.15) a pad's metal1 is 0.29 by 0.23 um, 0.067 um², under the 0.083 um² minimum area. `signoff run signoff/bunstim_hbridge.toml --only drc,lvs` failed DRC with 35 m1.6 violations in KLayout's deck and 105 met1.6 in Magic's, all on those pads, while LVS already matched.

The script now extends each unused bottom pad of a 1.8 V device 0.09 um downwards, away from the source and drain strips, to 0.093 um². The 5 V devices need nothing, since their L = 0.5 pads are 0.46 um wide. The same run then passed DRC in both decks.
