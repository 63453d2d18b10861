# Sequencer stuck unknown in d_cosim

The first run of the sequencer through d_cosim, in a deck that held RST_N low from time zero and released it before the first clock edge, left every output of the sequencer low for the whole run. The same compiled sequencer passed its own testbench in Icarus.

Icarus never saw a falling edge on `rst_n`: the low level at time zero reaches the co-simulation as its starting value, not as an event, so the asynchronous reset never fired and every register stayed unknown. The bridges print an unknown as a low level, which hid it.

The whole-channel harness now gives RST_N a real falling edge (high, then low from 52 to 100 ns) before the first clock edge at 250 ns. The reset clears the sequencer, and no short closes on a preset electrode, because the shorts only close at a clock edge while the reset is held.
