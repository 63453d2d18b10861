# StrongARM decisions set by the time step

The first comparator clocked its StrongARM latch through a minimum-length tail (W = 2, L = 0.15). In a hand strobe search at tt (bisection on INP with INN fixed), it gave offsets of 0, -10 and +10 mV at input common modes of 0.6, 0.9 and 1.2 V with no mismatch drawn. The latch inputs sit near 1.5 V on the resistor-loaded preamplifier, so the tail pulled all four internal nodes to VSS within about 2 ns and the decision was settled by the time step rather than by the 70 mV from the preamplifier. A rerun of one strobe with reltol = 1e-5 and a 5 ps step gave the right decision.

The tail is now long and narrow (W = 0.5, L = 1), so the latch regenerates over a few nanoseconds. The same search gives 0.08 mV or less at all three common modes, and a 30-sample run at tt gives 1.67 mV sigma at the comparator input. The thresholds bench then kept a 2 ns step, because a 5 ns step moved some thresholds by up to 1.3 mV while reltol = 1e-4 moved none of them. Since each bisection step became a real window, with the offset store in the comparator, a 20 ns largest step gave the same figures as 2 ns at tt with no mismatch, and moved one threshold by one bisection step (0.16 mV) in one mismatch sample at ff_hot, so the bench now uses 20 ns.
