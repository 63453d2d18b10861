# Cascode-gate bias left on between pulses

The gate of the shared cascode (VCG) comes from a stack referred to VHV. A 5 uA copy of the array current (MCPA through the cascode MCPC in bunstim_dac) sets the PMOS diode MPB1, and MPB2 mirrors 5 uA into the diode MNB. Both branches ran all the time, so between pulses they drew nearly all of the supply current: 11.1 to 17.9 uA over tt, ss_cold and ff_hot in the idle bench of the whole CI run that the README records, against the 5 uA stretch row.

## Fix

The sequencer has a new output, bias_en (BEN at the blocks). It is raised from the first stage of the EN synchroniser, so it comes three ticks (1.5 us) before the first cathodic steering edge. It stays high while the train runs, which covers offset regulation and the pulse modulation owed to the next cycle. When EN falls it drops with the train at the end of the action in progress, and reset clears it at once.

- MCPC in bunstim_dac takes BEN on its gate instead of VDDA, so both 5 uA branches stop.
- MNS in bunstim_hbridge opens the source of MNB while BEN is low.
- MCU1 then holds VCG at VDDA with no current.
- MCU2, gated by IBCAS, holds VCG from VDDA while VHV is missing, because the DAC pulls IBCAS to VSS then.

VCG is held rather than left to fall because the reference replica's cascode MRC sits on it. With VCG down, the reference loses its path and the gate line of the array moves.

We first moved the gates of MRC and MRS to VDDA instead. dac_high stayed at 1.3924 mA at tt, but dac_low at tt rose from 355.7 to 359.3 uA (one run each, array extracted). The reference drains no longer followed CS, which sits near 0.63 V in the low range, and ff_hot already read 363.2 uA against the 367.5 uA limit. MRC went back on VCG, and only MRS stays on VDDA (see `vhv-ramp-reference.md`).

## Results

The runs below have the array extracted and the other blocks as schematics. Each is one run with no mismatch unless a sample count is given. The "before" figures are from the whole CI run in the README.

| Bench | Figure | Before | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| idle | current between pulses | 11.1 to 17.9 uA | 0.0073 uA | 0.0007 uA | 0.70 uA |
| idle | average over the window of a running train | | 21.2 uA | 18.7 uA | 26.2 uA |
| dac_high | high-range full scale at 4.5 V | 1.3928 to 1.3942 mA | 1.3922 mA | 1.3937 mA | 1.3922 mA |
| dac_high | droop over the phase | 0.30% at most | 0.29% | 0.29% | 0.30% |
| dac_high | high-range full scale, 20 samples | 1.3766 to 1.4113 mA | 1.3742 to 1.4037 mA | | |
| dac_low | low-range full scale | 354.1 to 363.2 uA | 355.8 uA | 354.3 uA | 363.1 uA |
| balance | charge mismatch | 0.17 to 0.22% (20 samples) | 0.175% | 0.204% | 0.187% |
| balance | charge mismatch, 20 samples | 0.17 to 0.22% | 0.169 to 0.181% | 0.192 to 0.217% | 0.182 to 0.192% |
| channel | largest charge left in three cycles | 12.5 pC at tt, 14.0 pC at ss_cold | 12.46 pC | 13.82 pC | 13.66 pC |
| classify | codes for -65, -10, +35 and +85 mV | 001, 011, 101, 111 | 001, 011, 101, 111 | | |
| en_drop | charge left 100 us after EN falls | 0.3 pC at tt | 0.32 pC | | |
| reset_hold | charge left 100 us after an 80 us reset | -9.6 pC at tt | -9.59 pC | | |

dac_high raises BEN 1.5 us before its steering edge, as the sequencer does, from an operating point with BEN low. Its full scale is averaged from 3 to 11.5 us and its droop is read at those two times, so both start 1 us after the steering edge and 2.5 us after BEN rises. They see VCG settled, not its wake-up. The wake-up is in the balance figures, which take the charge of the whole cathodic phase from the electrode with BEN raised at the same time, and in the channel figures, where the sequencer raises BEN.

Note that signoff takes 0.0007 uA at ss_cold for a missing unit prefix and leaves the idle row unmeasured there, unless the idle bench lists i_idle_ua in as_printed.
