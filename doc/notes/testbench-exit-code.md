# Testbench exit code and the planted faults

The sequencer's testbench was changed to stop with an error exit when any check failed. In
the whole CI run of 9c5fe8b the faults strobe_on_tap_edge and imm_limit_slip were then no
longer caught: under each fault the logic bench's command exited with 2 and gave no figure,
and signoff counts a run with no figure as an error of the bench, not as the row
logic_bench going from pass to fail.

## Fix
The testbench ends with its figures (checks, failures, reset_unknowns) and a normal finish,
as before, and the row logic_bench judges failures and reset_unknowns at 0. Under
imm_limit_slip it prints 945 failures, and on the product 0.
