# Outer threshold at ff_hot

The first whole thresholds run under mismatch (30 samples a corner, schematic) met six taps at every corner, but the -75 mV threshold at ff_hot reached -8.92 mV at three sigma against the 8 mV limit. The +75 mV threshold at ss_cold reached -7.14 mV.

Most of the error is systematic. At VDDM = 1.89 V the ratiometric string moves the outer threshold by 3.75 mV, and the 0.9 uA that the reference side draws through STIM drops about 0.95 mV across the electrode's 1 kOhm. Together with the chain's own nominal offset that is -4.79 mV before mismatch, which leaves about 3.2 mV for three sigma of random error. The measured three sigma is 3.75 mV (sigma 1.25 mV). The comparator and the taps give about 0.3 mV sigma each on the residual, so roughly 1.2 mV sigma comes from the op-amp and the difference network.

The row stays in `signoff/pending` with this figure. A fix has to come from the chain side: a smaller op-amp offset without losing the settling that a larger input pair cost in the first cut (see the subtractor settling note), or a smaller systematic part.
