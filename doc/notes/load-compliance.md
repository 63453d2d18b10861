# Balancing stops converging above 1.4 to 1.6 times the nominal load

The model's load sweep runs 400 cycles from +85 mV at high range and code 111, with the electrode scaled by k (R = k times 1 kOhm, C = 10 nF / k). Balancing converges at every corner up to k = 1.4. It fails from k = 1.8 at tt and ff_hot and from k = 1.6 at ss_cold, where the residual read in the window climbs to hundreds of millivolts.

| Corner | VHV | Largest k that converges | Cycles to stay within 25 mV there | Lowest sink current in a phase at the first failing k |
|---|---|---|---|---|
| tt | 5.0 V | 1.6 | 2 | 84% of target (k = 1.8) |
| ss_cold | 4.5 V | 1.4 | 2 | 85% of target (k = 1.6) |
| ff_hot | 5.5 V | 1.6 | 2 | 94% of target (k = 1.8) |

## Cause

In the cathodic phase the sink sits on STIM at VHV - I (R_top + R) + Vc, and Vc falls to about -I T / C, which is -1.4 k volts at code 111. The sink needs about 0.4 V on its own (it keeps 97% of its current at 0.4 V on the code-111 curve of the model bench at tt), and the top switch drops about 80 mV at 1.4 mA. The cathodic phase therefore stays in compliance only while 2.8 k V + 0.5 V is below VHV, that is up to k = 1.6 at 5 V and k = 1.4 at 4.5 V. Beyond that the cathodic charge falls short of the anodic charge, every pulse leaves a positive residual, and pulse modulation adds its 80 uA to the same cathodic phase that is out of compliance, so it can't remove it.

The bunstim architecture (section Output stage and DAC) names 2.6 times the nominal load as the point where the sink leaves compliance. The model shows that it happens from about 1.6 times, and no row covers loads above nominal.

## Fix

None in the circuit, because no row asks for it. The datasheet must limit the load at each code: I R + I T / C + 0.5 V must stay below VHV. EN low, which idles the channel with both shorts closed, is the way out for a system that sees the residual grow.

## Runs

- `make model RES=85m` at tt, with parameters from the model bench at tt (array extracted, the other blocks from their schematics).
- `model/bunstim_model.py` with `--residual=85m` on the parameters of the model bench at ss_cold and at ff_hot.
