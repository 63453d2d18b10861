# The model's window read STIM as the electrode and its thresholds without offsets

The cycle model classified the electrode's own voltage at the last strobe against thresholds that it read at DC from the taps and MID. The string is centred on the chain's draw through STIM (`threshold-centring.md`), so the model carried the 1.2 mV centring but not the draw it offsets. At tt the held-out cycle at code 101 from 0 mV read 1.04 mV in the model against 0.99 mV on transistors, and the model latched 011 where the channel latched 100.

## Cause

- The chain reads STIM - RET, which is the electrode's voltage plus the chain's current times the electrode's resistance (0.93 uA, 0.93 mV at 1 kOhm at tt). Each decision also reads the electrode at its own strobe, 2.75, 3.25 and 3.75 us after MEAS rises.
- The offset store sits ahead of the preamplifier, so the preamplifier's offset over the gain stays, but the model set every offset to zero.
- The store and each strobe sample the subtractor's noise, so it counts twice in power, and the store freezes kT/C of its capacitors. The model counted the subtractor once.
- The model had one set of thresholds for every chip.

## Fix

- Each decision reads Vc(t) + (I_0 + g Vc) (R + t / C) at its strobe, and `electrode_thresholds()` gives the residual that each threshold stands for at a load. The centring and the draw cancel at the nominal load (threshold 4 at +0.03 mV at tt) and not at other loads (-1.89 mV at 2.6 times).
- The thresholds are (V_mid - V_tap) / G - V_os,pre / G.
- A window's decisions share the store's part, sqrt(v_sub^2 + v_kTC^2) / G, and each adds its strobe's part, sqrt(v_sub^2 + v_pre^2) / G. The model bench reads kT/C from the .noise of the store switches on XP - XN up to 100 GHz, and takes their terms out of the preamplifier's figure.
- The model bench computes the covariance of the seven thresholds from the devices' areas in the netlists and the kit's matching coefficients (the preamplifier's pair and loads, the latch, the string and the ratio R2 / R1), and the model draws each chip's offsets once from it.

With the mends the model latches 100 in the held-out cycle at code 101, as the channel does. The read residuals are unchanged, because the mends act on what the chain reads and not on the electrode.

| Figure at tt (model bench) | Before | After |
|---|---|---|
| Threshold 1 and 7 as residuals at the nominal load (mV) | -74.25, +76.58 | -76.07, +75.84 |
| Threshold 4 as a residual at the nominal load (mV) | +1.21 | +0.03 |
| Noise of one decision, estimate (uV rms) | 111.8 | 158.6 |
| kT/C of the store, referred to the electrode (uV rms) | not counted | 26.6 |
| Threshold spread, largest sigma (mV) | none | 0.68 |

## Runs

- `signoff sim signoff/bunstim.toml model --corner tt` before and after the mends, with the array, output stage and comparator extracted. Both ran in a copy of the tree whose co-simulation wrapper carries the sequencer's outputs in two vectors of at most 32 bits, because the 34-bit output vector of the committed wrapper reached ngspice with its bits moved (the top switch closed at the first clock edge).
