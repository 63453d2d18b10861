# Co-simulation deadlock at the start of a run

In one whole CI run, the classify run of the -65 mV residual at ss_cold stopped right after the initial transient solution. Both ngspice threads waited on each other (futex wait, no CPU) until signoff stopped the bench after 30 minutes. The same deck had finished at every corner in the earlier whole runs, and it finished when it was run again. So the hang is intermittent, and it sits in the start-up handshake between ngspice and the Icarus co-simulation, not in the circuit.

classify runs ngspice itself, so it now stops a run that has not finished after 600 s (a normal run takes under a minute) and makes it once more from the start. A second hang fails the bench. The benches that signoff runs as decks cannot retry, so the same hang there still ends in signoff's time-out and a failed run.
