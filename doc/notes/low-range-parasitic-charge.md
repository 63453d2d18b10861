# Parasitic charge in the low-range balance

balance_low at tt with no mismatch (schematic) first read -0.95 %, against the 1 % limit. The cathodic phase lifts STIM and SNK from about 0 V to 4.9 V, and the charge for their parasitics (about 1 pF) flows through the electrode, which is 1 % of the 0.5 nC phase charge at code 001. The bench read the electrode while STIM still held that charge. In the channel, RET is grounded at tick 52 for the measurement, STIM falls back near 0 V and the STIM share of that charge returns through the electrode before the residual is classified.

The fix is in the benches, not the circuit. balance and balance_low now ground RET at tick 52, as the sequencer does, and read Vc after that. balance_low then reads -0.37 % at tt, -0.32 % at ss_cold and -0.42 % at ff_hot. The remainder is mostly the SNK charge, which stays on SNK when the bottom switches open.
