# Co-simulation lost in a folder with capitals

On a clean clone in a folder whose path had capitals, classify latched code 000 for all four residuals and its four code rows failed. The co-simulation never started. The classify decks named the compiled Icarus sequencer by its absolute path, and ngspice lowercases everything it reads in a deck, `sim_args` included. vvp then printed "Unable to open input file", d_cosim warned of mismatched XSPICE/co-simulator input and output counts, and the run went on with no logic and exited 0. classify only looked for lines starting with "Error", so it turned the broken runs into figures.

The fix has two parts:
- The sequencer now runs as a Verilator model named by `simulation="$ROOT/build/vl/bunstim_seq_vl.so"`. ngspice keeps the case of that path, and the same model is used by every whole-channel bench.
- classify fails on a log line containing "Unable to open", on any mismatched count warning and on a line starting with "Error". Hand-written logs of each kind are in the unit tests.

We checked the fix on a fresh clone in a temporary folder named with capitals, with an empty home folder. `make netlist` built the Verilator model from source. classify at tt (schematic, no mismatch) latched 001, 011, 101 and 111, and channel at tt (schematic, three cycles) left at most 11.948 pC, the same figure as with Icarus before the change.
