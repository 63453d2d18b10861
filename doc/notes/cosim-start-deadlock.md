# Co-simulation deadlock at the start of a run

In one whole CI run, the classify run of the -65 mV residual at ss_cold stopped right after the initial transient solution. Both ngspice threads waited on each other (futex wait, no CPU) until signoff stopped the bench after 30 minutes. The same deck had finished at every corner in the earlier whole runs, and it finished when it was run again. So the hang is intermittent, and it sits in the start-up handshake between ngspice and the Icarus co-simulation, not in the circuit.

The cause is the way Icarus is loaded. Through ivlng, d_cosim starts vvp in a second thread and the two threads hand control back and forth at every step, so a lost wake-up at the start leaves both waiting.

Every whole-channel bench and the classify runs now load the sequencer as a Verilator model (`build/vl/bunstim_seq_vl.so`, built by `make rtl`). It is evaluated inside ngspice's own thread, so there is no handshake left to lose. The stop-and-repeat of a hung classify run is gone with it. Icarus stays for the sequencer's own testbench (`make logic`), which needs no co-simulation.

We ran classify at tt on the Verilator model (schematic, no mismatch) and read codes 001, 011, 101 and 111 for the -65, -10, +35 and +85 mV residuals. One clean run is no proof that a rare hang is gone, so a run that stops after the initial transient solution should still be reported here.
