# Impedance probe sequence

When IMM is high at the clock edge that reads EN, the sequencer measures the electrode
before it starts the train. Both shorts are held closed until they have been closed for
160 ticks, the chain stores its offset over the last 4 of them, and then the probe (PRB)
sources 20 uA into STIM for 23 ticks with the RET short closed and the subtractor
connected. The binary search runs in the probe's ticks 20 to 22 while the probe still
flows. Its result is latched onto Q[2:0] and into the band register, the probe stops, both
shorts close for 100 ticks, and the train then starts exactly as with IMM low.

## Tick table

A tick is 500 ns. Tick n is the tick that starts at the (n + 1)th rising clock edge after
EN rises, so EN's synchroniser makes tick 2 the first tick that the sequencer acts on.
With IMM low, tick 2 is the train's tick 88 and tick 4 its first cathodic tick.

P is the probe's first tick. It is the first tick, from tick 6 on, before which both
shorts have been closed for 160 ticks. Idle ticks with both shorts closed count, so:
- after a reset released with EN low, the shorts are open while idle and close at tick 2,
  which gives P = 162 (the reset's own short is not counted);
- when the shorts have been closed for at least 156 ticks at tick 2, as after a train
  ended long before, P = 6;
- in between, P = c + 160, where c is the tick at which both shorts last closed.

| Tick | Lines |
|---|---|
| 1 | BEN high (as with IMM low) |
| 2 | SHS and SHR closed, IMCODE 000 until the latch |
| P - 4 to P - 1 | CHEN high with MEAS low: the chain stores its offset |
| P to P + 22 | PRB, MEAS and CHEN high, SHR closed, SHS open |
| P + 20, P + 21, P + 22 | one tap selected from the tick's start, CCLK strobed in the middle of the tick |
| P + 23 | Q and the band latched, IMCODE and IMERR updated, PRB, MEAS and CHEN low, SHR still closed |
| P + 24 to P + 123 | SHS and SHR closed (100 ticks) |
| P + 124 | train tick 88, both shorts open |
| P + 125 | train tick 89, BOTS closed |
| P + 126 | train tick 0, first cathodic phase at the code in use |
| P + 186 | train tick 60, Q shows the first window's code |

The strobes fall 10.25, 10.75 and 11.25 us after PRB rises, and PRB is high for 11.5 us.
Two cases, counted from EN's rise:

| Case | PRB high | Strobes | Latch | Shorts after | First cathodic tick |
|---|---|---|---|---|---|
| after a reset, P = 162 | 162 to 184 | 182, 183, 184 | 185 | 186 to 285 | 288 |
| long idle after a train, P = 6 | 6 to 28 | 26, 27, 28 | 29 | 30 to 129 | 132 |

## Band and code in use

The band is held for the whole train. The code in use (IMCODE) is the smaller of CODE and
the band's limit for RANGE, and it is taken together with CODE and RANGE while idle and at
tick 74 of every cycle. A change of CODE or RANGE during a train therefore shows on IMCODE
at tick 74 and steers from the next cathodic phase.

| Band (Q) | Probe voltage | Limit, RANGE high | Limit, RANGE low | IMERR |
|---|---|---|---|---|
| 000 to 011 | below 0 mV | 000 | 000 | high |
| 100 | 0 to 25 mV | 111 | 111 | low |
| 101 | 25 to 50 mV | 111 | 111 | low |
| 110 | 50 to 75 mV | 100 | 111 | low |
| 111 | above 75 mV | 011 | 111 | low |

## Actions on a small electrode

In bands 110 and 111 the window's outer codes regulate in place of modulating, and the
other regulations are shortened. STOR rises at tick 62 as before, and the bridge closes
one tick before it and opens one tick after it.

| Window code | IMM low, band 100 or 101 | Band 110 | Band 111 |
|---|---|---|---|
| 000, 111 | pulse modulation (SPM1) | regulation, 10 ticks (SPM0) | regulation, 10 ticks (SPM0) |
| 001, 010, 101, 110 | regulation, 10 ticks | regulation, 6 ticks | regulation, 4 ticks |
| 011, 100 | both shorts | both shorts | both shorts |

## Special cases

- A band below 0 mV raises IMERR at P + 23 and gives the code in use 000. The train still
  runs: its phases switch the bridge with no phase current, and its windows and actions
  still balance whatever residual made the probe read low. The host sees IMERR for the
  whole train and can restart with EN.
- EN falling during the sequence stops it at the third clock edge after the fall, as EN
  passes two synchroniser stages. PRB, MEAS, CHEN and the taps drop and both shorts close,
  as at a train's end, and no train runs. Q keeps its value if the latch has not happened. The next rise of
  EN starts a new sequence, which waits for its own 160 ticks of short.
- RST_N low drops PRB at once with the bridge and steering lines and closes the shorts at
  the next clock edge. The band, Q, IMCODE and IMERR are cleared.
- IMM is read only at the edge that starts a sequence from idle, so a change of IMM during
  a train or its probe has no effect until EN rises again. When the train ends the mode
  ends with it: IMCODE follows CODE and IMERR is low while idle.
- With IMM low every other output behaves as before the mode, PRB and IMERR stay low and
  IMCODE is CODE as sampled.

The tick numbers above are from Icarus simulations of rtl/bunstim_seq.sv, and
tests/logic/bunstim_seq_tb.sv (`make logic`) checks every line against this table, tick by
tick, for each band at both ranges, after a reset and after idle times with the shorts
closed. It also drops EN and RST_N at eleven points of the sequence, changes CODE, RANGE
and IMM during trains, and runs the sequencer as it was before the mode beside the new one
while IMM is low, with every shared output compared at every clock edge.
