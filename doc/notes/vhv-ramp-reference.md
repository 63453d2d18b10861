# VHV ramp record stops with the reference replica

The vhv_ramp record (VHV ramped from 0 to 5 V over 200 us with EN high, high range, code 111) stopped at 50.7 us at tt, when VHV was at 1.27 V, with "Timestep too small" at the sequencer's output bridge (`signoff sim signoff/bunstim.toml vhv_ramp --corner tt`, array extracted). Before the reference replica went in, the same record ran through and left up to 529 mV on the electrode.

The reference branch ran through MRC, whose gate is the shared cascode gate VCG, and MRS, whose gate was VHV. VCG comes from a stack fed from VHV, so while VHV is low both devices are off and the reference cells lose their drain current. The IREF pin is then left with the gate line alone, which we expect to rise toward VDDA less a threshold (the run did not save it). With EN high the sequencer steers every group onto the cascode in each phase while the reference is out of regulation, and the transient no longer converges.

In a hand run of the same deck with the gates of MRC and MRS moved to VDDA (a diagnosis only, not the design) the record ran through and left up to 531 mV, so the stop comes from the replica's dependence on VHV.

Normal use is not affected, since EN must stay low until VHV is inside 4.5 to 5.5 V and the steering stays open while EN is low.

## Fix

- MRS now has its gate on VDDA. At W = 14 um it drops about what the 3 um switch on VHV dropped, so full scale stays where it was.
- VCG is held from VDDA whenever the VHV stack cannot hold it. MCU1 holds it between trains, when the bias enable is low (see `cascode-bias-enable.md`). MCU2, gated by IBCAS, holds it while VHV is missing, because the DAC then pulls IBCAS to VSS.
- MRC stays on VCG, so the reference drains still follow CS in both ranges.

The record now runs to its end at every corner (vhv_ramp, one run a corner, array extracted). Each run latches 100 in the first window and 111 in the next three.

| Corner | Largest residual after a cycle | Residual after the fourth cycle |
|---|---|---|
| tt | 538 mV | 445 mV |
| ss_cold | 596 mV | 524 mV |
| ff_hot | 549 mV | 424 mV |

EN must still stay low until VHV is in range.
