# Level shifters waking in the wrong state

A hand run at tt (schematic) ramped VHV from 0 to 5 V in 10 us with VDDA held at 0. Every level shifter woke in the wrong state: both top gates sat at 0 V, so both top switches were on, and the steering gates sat at 5 V. The gate capacitance of the PMOS in each gate driver couples its input (TL, RL) up with VHV, which beat the small width difference in the cross-coupled pull-ups.

Each shifter now has a keeper, a long nfet_g5v0d10v5 (W = 0.42 um, L = 20 um) with its gate on VHV that holds TL, BL or RL low while VDDA is absent. It draws current only while its line is high. With the same ramp, and with a 1 us ramp, the top gates stay at VHV and the bottom and steering gates stay at 0 V until VDDA is up.
