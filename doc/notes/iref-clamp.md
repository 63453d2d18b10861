# IREF pin without VDDA

The IREF pin reaches the gate line through MJG and the reference cells through the replica MRC and MRS. All of these need VDDA, or a cascode gate held from it, so with VDDA absent the pin had no path to ground. The bench's 50 uA source then drove it toward its own 3.3 V rail across 1.8 V devices.

## Fix

Two diode-connected nfet_01v8 (MCLA, MCLB, W = 20 um, L = 0.5 um each) in series from IREF to VSS clamp the pin without any supply. The stack was sized with a DC sweep of the two devices alone at each corner. At W = 10 um it clamped at 1.69 V at ss_cold, close to the rating of the 1.8 V devices, and W = 40 um gained 80 mV over W = 20 um for twice the leakage.

We first tried a pfet gated by VDDA, with its well on IREF. It held 1.23 V with VDDA at 0, but its level follows VDDA, so while VDDA ramped with EN low the pin peaked at 2.51 V (vdda_ramp at tt). The diode stack does not depend on VDDA.

## Results

The record vdda_ramp runs the whole channel with VHV, VDDM and VDDD up and EN low, ramps VDDA from 0 over 5 to 25 us, raises EN at 30 us and runs one cycle at code 111 from 0 mV. One run a corner, array extracted, other blocks schematic.

| Corner | IREF with VDDA at 0 | Highest IREF before EN | IREF with VDDA up, EN low | Clamp current there | Code latched | Charge left after the cycle |
|---|---|---|---|---|---|---|
| tt | 1.530 V | 1.530 V | 0.696 V | 5.8 nA | 100 | 8.7 pC |
| ss_cold | 1.599 V | 1.599 V | 0.727 V | 1.5 nA | 100 | 9.7 pC |
| ff_hot | 1.447 V | 1.447 V | 0.659 V | 28.0 nA | 100 | 9.5 pC |

The highest level is the one with VDDA absent, so the pin never rises during the ramp. At ff_hot the clamp takes 0.056% of the reference current.
