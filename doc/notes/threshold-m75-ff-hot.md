# Outer threshold at ff_hot

The -75 mV threshold at ff_hot is the hardest threshold of the chain. At VDDM = 1.89 V the ratiometric string moves it by -3.75 mV, and in a real window the current that the difference network draws through STIM adds its drop across the electrode's 1 kOhm and the drift of the 10 nF before the strobe. With the offset store below (attempt 1), the mean of 30 mismatch samples there is -5.69 mV, which leaves 2.3 mV for three sigma against the 8 mV limit and 1.3 mV against the 7 mV that we aim at.

## Offset store

The chain now stores its own offset at the start of every window. From CHEN to MEAS (ticks 48 to 51) the diffnet holds both input ends at VSS, so the subtractor output sits at VCM plus the op-amp offset times 1 + G, the network's ratio error on VCM and the error of the VCM divider. During that time a NOR of MEAS and not CHEN in the comparator closes three LVT switches, which tie both preamplifier gates and the tap line to the string centre (the MID port of the ladder). Two 1 pF MIM capacitors couple the tap and the subtractor output to the gates. The switches open one gate delay after MEAS rises, and the diffnet's input switches close one inverter later (about 170 ps after the store has opened, in a hand run at tt). From then on the comparator weighs the tap minus the centre against the change of the subtractor output since the store.

Both sides carry the same capacitor and the same preamplifier input, so the attenuation that they form cancels at the decision, where both gates sit at one voltage. The store removes the op-amp, network-ratio and VCM-divider terms and all but the tap-to-centre part of the string's error. It does not remove the comparator's own offset, since the capacitors sit ahead of the preamplifier.

During the store the op-amp drives the whole 1 pF of CSN, while opamp_ac, with MEAS high, sees CSN in series with the preamplifier input. No AC run covers the store. In a hand transient at tt with no mismatch the subtractor output still moved 0.26 mV in the last 100 ns before MEAS (0.07 mV input-referred), which is in the bench's figures. The kT/C noise of the store, about 70 uV on each 1 pF at 70 C and 24 uV input-referred for the pair, is not in the transient.

## Attempts

All figures are three sigma of 30 mismatch samples on the schematic, input-referred, from the thresholds bench with real windows (`signoff sim ... thresholds --corner C --samples 30`). The row figure is the worse of mean plus and minus three sigma.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | first-cut chain | -4.69 mV (-25 mV) | -7.37 mV (+75 mV) | -8.64 mV (-75 mV) |
| 1 | offset store, 64 um2 preamplifier pair | -3.44 mV (-75 mV) | -5.35 mV (+75 mV) | -7.40 mV (-75 mV) |
| 2 | attempt 1 with the preamplifier loads doubled to 480 kOhm, withdrawn | -3.22 mV (-50 mV) | -4.99 mV (+75 mV) | -7.23 mV (-75 mV) |

The columns give the worst threshold of the seven at each corner. For attempt 0 the -75 mV threshold reads -4.59 mV at tt and 5.47 mV at ss_cold. The earlier bench, which held MEAS high for the whole search, gave -8.92 mV at ff_hot. With attempt 1 the sigma of the -75 mV threshold at ff_hot falls from 1.02 to 0.57 mV, and every other threshold at ff_hot and ss_cold stays within 5.9 mV. Before attempt 1 the store alone, with the first 16 um2 preamplifier pair, was tried in hand runs at ff_hot (ngspice on the signoff deck, seeds 1 to 6). The -75 mV threshold gave a mean of -5.65 mV with 0.61 mV sigma, so the pair was enlarged as well.

A 20 ns largest time step gave the same figures as 2 ns to within one bisection step (0.16 mV) at tt with no mismatch and at ff_hot in one mismatch sample, so the bench uses 20 ns.

## Attempt 3, string centred on the chain's draw

About 1.3 mV of the common offset of the seven thresholds is the drop of the chain's own draw through STIM across the electrode's 1 kOhm and the drift of the 10 nF under it (`threshold-centring.md`). That is fixed at the nominal load, so the string is centred on it. MID now sits 4.5 mV above the T4 tap (RSHIFT), and the unit above MID is shortened by the same resistance, which moves every threshold up by 1.2 mV and leaves the tap spacing as it was. The ratiometric part and the comparator's own offset are unchanged.

Without mismatch, on the schematic, the thresholds at tt read -0.70, -0.55, -0.70, +0.08, +0.08, -0.08 and -0.08 mV from -75 to +75 mV, where they read -1.80, -1.64, -1.95, -1.17, -1.17, -1.33 and -1.17 mV before. Their common part is now within 0.4 mV of zero, and the rest is the 0.31 mV by which the outer thresholds sit outside the nominal at tt. The codes, the channel and both convergence rows hold at tt:

| Bench at tt, no mismatch, schematic | Attempt 3 | Row |
|---|---|---|
| classify, codes for -65, -10, +35 and +85 mV | 001, 011, 101, 111 | 001, 011, 101, 111 |
| channel, q_left_max_pc | 11.2 pC | 100 pC |
| converge_p85, residual after three cycles | 1.72 mV | 25 mV |
| converge_m65, residual after three cycles | -0.95 mV | 25 mV |

Each is one `signoff sim` run at tt with the array and the output stage extracted.

Under mismatch the figures below are three sigma of 30 samples about the mean (mean in parentheses), with the drawn comparator extracted in a copy of signoff/bunstim.toml that has its layout key, or with the schematic comparator.

| Comparator | Shift | Corner | -75 mV | +75 mV | Worst other |
|---|---|---|---|---|---|
| drawn | 1.78 mV | ff_hot | -6.09 (-4.17) | +7.47 (+5.32) | +6.15 at +50 mV |
| drawn | 1.78 mV | ss_cold | +6.23 (+4.86) | -3.09 (-1.52) | +5.32 at -50 mV |
| schematic | 1.78 mV | ff_hot | -5.46 (-4.09) | +5.38 (+3.96) | +4.14 at +50 mV |
| drawn | 1.2 mV | ff_hot | -6.67 (-4.76) | +6.83 (+4.72) | +5.51 at +50 mV |

The shift of 1.78 mV came from a first sizing of RSHIFT (two 1.92 um units). It left the drawn comparator's +75 mV threshold at ff_hot with only 0.53 mV of margin, so RSHIFT was shortened to 0.935 um, which balances the two outer thresholds there.

## What is left

Attempt 3 is the design. Its mismatch runs at the other corners are listed in the table above as they are made.

Until attempt 3, attempt 1 was the design. It meets the 8 mV limit at every corner, and the 5 mV stretch at tt, but misses our 7 mV aim at ff_hot by 0.4 mV.

Attempt 2 doubled the preamplifier loads to divide the latch's offset further, and gained 0.17 mV at ff_hot (the -75 mV threshold had a mean of -5.74 mV and 0.50 mV sigma). It was withdrawn after `make crossings`: at ss_cold with the resistors and capacitors low, chain_power rose from 64.7 uW to 84.1 uW (one run each, schematic), over the 80 uW that the specification sets at typical, while at ss_cold and ff_hot it read 58.4 and 74.3 uW. With the larger drop the latch's input common mode falls, and the extra power suggests that the latch regenerates slowly there. That was not probed further, and the loads went back to 240 kOhm.

In the ff_hot run of attempt 1 the errors of the seven thresholds move together: the 0 mV threshold alone has 0.49 mV sigma, while each threshold minus the 0 mV one has only 0.16 to 0.41 mV. The common part is the comparator's own offset (preamplifier pair, load resistors and latch), which comes after the coupling capacitors and is not stored. The tap-to-centre ratio of the string and the charge injection of the store switches make the rest. The next step is to store the comparator's offset as well, with the coupling capacitors moved behind the preamplifier. Most of the mean is the ratiometric shift of the string (-3.75 mV at VDDM = 1.89 V), which no offset store removes.
