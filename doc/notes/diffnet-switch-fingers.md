# Negative pclm in the 5 V input switches

The first difference network used 5 um fingers (W = 20, nf = 4) for the 5 V input switches. The operating point and opamp_ac ran, but the first closed-loop transient at tt stopped with "Pclm = -0.576 is not positive" from the nfet_g5v0d10v5 model, since the kit's bin for that finger width interpolates pclm below zero and the check runs when the transient starts. The switches now use two 10 um fingers (W = 20, nf = 2), which keeps the same on-resistance of about 200 Ohm and passes the check. In a separate check, 4 um fingers failed the same way and 6, 7 and 10 um fingers passed, so a new g5v0d10v5 size should get a short transient before it is used.
