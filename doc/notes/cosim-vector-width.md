# Co-simulation vector over 32 bits

With the probe's five lines added, the sequencer's wrapper sent 34 outputs in one vector.
Every whole-channel bench then went wrong from the first clock edge: TOPS and TOPR closed
at once, STIM and RET sat at VHV, and converge_p85 read 649 mV after its first cycle at
tt. The testbench in Icarus passed, because it does not use the wrapper.

## Cause
ngspice's Verilator shim reads output bit i of a vector as (1 << i) in a 32-bit int. Bits
32 and 33 of the vector therefore repeated bits 0 and 1, so TOPS and TOPR followed IMCODE
and IMERR.

## Fix
The wrapper keeps the 29 old lines in one vector and puts PRB, IMCODE and IMERR in a
second one of 5 bits. The generated model lists the narrower vector first, so the XSPICE
output list of the sequencer instance starts with the probe's lines. With the mode off,
the channel at tt gave exactly the figures of the tree before the mode with the probe
instance removed (q_left_max 11.1639 pC), and converge_p85 at tt reads 1.72 mV.

A comment line in the wrapper that began with the tool's name was read as a pragma and
stopped the build, so the wrapper's comments avoid that.
