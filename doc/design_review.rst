Design review
=============

The plan of the channel was read against the specification by readers who had no part in it,
and again later from the same material. They worked concrete cases by hand calculation with the
kit's model cards and reported only faults that they could show. No requirement was eased. The
table keeps each finding with its failing case, the fix we took and the run that covers it.

States: *fixed* means the fix is in the tree and its test or run exists; *open* means the fix or
its run is not in the tree yet, and the row or part stands in ``signoff/pending``; *documented*
means a limit of the design that no fix removes, stated in the datasheet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR-1
     - Code 111, any corner: a top switch closed one tick before the anodic current lifts RET
       about 1.4 V above VHV and dumps 0.18 to 0.31 nC through its drain junction, which an
       integral of the sink current never sees.
     - serious
     - The top switch closes on the steering edge and the steering lines are delayed by a replica
       of the level shifter. The bottom switch closes one tick early and every bridge switch
       opens one tick after steering ends. Phase charge is taken from the electrode. As built,
       the current leads the top switch by about 1 ns (about 1.4 pC), because a top switch only
       0.3 ns ahead still lifted RET 0.4 to 0.5 V above VHV.
     - ``balance`` (mismatch from the electrode voltage, peak above VHV), rows
       ``charge_mismatch`` and ``channel``
     - fixed
   * - DR-2
     - RST_N asserted in the gap leaves the whole cathodic 14 nC on the electrode, and EN dropped
       after code 111 leaves the owed pulse modulation undone.
     - serious
     - Reset opens bridge and steering at once and closes both shorts at the next edge. EN low
       finishes the window and its action, idles with the shorts closed and drops an owed pulse
       modulation. The minimum reset width is 160 ticks.
     - Sequencer testbench (reset and EN low at every tick of a cycle); records ``reset_hold``
       and ``en_drop``
     - fixed
   * - DR-3
     - Tap select and comparator clock on the same edge: each decision sees the previous tap,
       so -10 mV gives 001.
     - serious
     - The comparator is clocked on the falling edge, half a tick after the tap moves.
     - Sequencer testbench (no strobe within 200 ns of a tap change, tap sequences for -65, -10,
       +35 and +85 mV); rows ``code_m65`` to ``code_p85``
     - fixed
   * - DR-4
     - The tap order was not tied to the inverting subtractor, so -65 mV read as 110.
     - moderate
     - Threshold k sits at VCM - G V(k), the tap drives the comparator's positive input, and a
       high decision means the residual exceeds the threshold.
     - Sequencer testbench; rows ``code_m65`` to ``code_p85``
     - fixed
   * - DR-5
     - In the low range the chain's bias fell to a quarter and the op-amp missed its settling.
     - moderate
     - Every bias copy from the array gate line switches its ratio by four with RANGE.
     - Record ``classify_low`` (whole channel in the low range). The chain benches bias the chain
       from bench sinks, so the range does not reach them.
     - fixed
   * - DR-6
     - A pole of the summing node near 1.1 to 1.4 MHz cost about 30 degrees at ss_cold.
     - moderate
     - MIM lead capacitors across each R2, the summing node in the op-amp's load, network
       inputs held at VSS while disconnected.
     - ``opamp_ac`` at every corner, row ``opamp_pm``
     - fixed
   * - DR-7
     - The g5v0d10v5 cascode needs its gate near 1.55 V at ss_cold, above what the 1.71 V rail
       can bias.
     - moderate
     - The cascode gate comes from a stack referred to VHV, fed by a copy of IREF.
     - ``dac_high`` at ss_cold prints the bias source and cell Vds
     - fixed
   * - DR-8
     - One maximum over three starting residuals failed by design, since +85 mV owes a pulse
       modulation.
     - moderate
     - ``channel`` starts from 0 mV, and each start has its own bench.
     - Rows ``channel``, ``converge_p85``, ``converge_m65``
     - fixed
   * - DR-9
     - The kit gives a fully-on 5 V NMOS negative thermal noise, so a .noise run through the
       switches reads low or nan.
     - moderate
     - Each 5 V switch's term is replaced by 4kT Ron, and the estimate fails on nan or a
       negative total.
     - The model bench's .noise runs at every corner print raw and corrected terms and say that
       the figure is an estimate; a unit test checks the correction on a resistor network of
       known noise (see FC-9)
     - fixed
   * - DR-10
     - Three starting residuals in one deck made one run too long for CI.
     - moderate
     - At most three cycles a run and one bench for each start. The time of one cycle at
       ss_cold is recorded.
     - Run times in ``build/signoff/bunstim/report.json``; one cycle at ss_cold takes about 50 s
       and the whole CI run 29 minutes on 8 cores
     - fixed
   * - DR-11
     - The idle figure measured a running train, and groups steered to a dump would draw 1.56 mA.
     - moderate
     - ``idle`` measures after EN falls and the last action ends, and prints the in-train
       window average beside it. Groups are open outside their phase.
     - ``idle`` (``i_idle_ua``, ``i_window_ua``)
     - fixed; the stretch figure itself is missed
   * - DR-12
     - VHV ramping with EN high leaves about +285 mV per pulse at 3 V.
     - moderate
     - EN stays low until VHV is inside 4.5 to 5.5 V. The datasheet states it.
     - Record ``vhv_ramp``
     - fixed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R2-1
     - CODE written in the gap after a 111 pulse would steer the anodic phase with the new code
       and leave about -12 nC on the electrode.
     - serious
     - CODE and RANGE are sampled together once a cycle, after the regulation (tick 74) or while
       idle, and both phases and the action use that setting.
     - Sequencer testbench (CODE and RANGE changed mid-cycle)
     - fixed
   * - R2-2
     - The threshold budget left out the 3.75 mV ratiometric shift of the outer thresholds with
       a 5% supply, so the 8 mV row is missed at ss_cold under mismatch.
     - serious
     - The shift and the electrode drain are systematic terms, and the random parts share
       about 2.9 mV: larger op-amp and preamplifier input pairs, with the phase-lead capacitors and
       phase margin checked against them.
     - ``thresholds`` under mismatch at tt (locked rows) and at ss_cold and ff_hot (the project's
       rows ``thr_m75_corners`` to ``thr_p75_corners``), ``opamp_ac``. The -75 mV threshold
       missed at ff_hot (-8.92 mV) until the chain stored its own offset (FC-3).
     - fixed
   * - R2-3
     - The model's agreement was taken after the shorting action, which shrinks a 9 mV phase
       error below 3 mV.
     - moderate
     - Agreement is taken on the residual after the anodic phase, before any balancing action
       (by 30 us). The end-of-cycle difference may be printed beside it.
     - Row ``model_agreement`` at every corner (the ``model`` bench), which also prints the
       end-of-cycle difference
     - fixed
   * - R2-4
     - Charge mismatch was checked only at the largest pulse, where fixed errors such as 5 pC for
       each picofarad on STIM and SNK vanish.
     - moderate
     - ``balance_low`` runs the low range at code 001 under mismatch, held to the same 1% by
       the project's row ``charge_mismatch_low``.
     - ``balance_low``, row ``charge_mismatch_low``
     - fixed
   * - R2-5
     - A capacitance-only extraction cannot show a full-scale error from the array's source
       rails, where 4 Ohm of unshared return costs about 5% of full scale.
     - moderate
     - The extraction stays capacitance only, so the source wiring is designed to a computed
       bound instead. The figure and its derivation are in the note on the array's source
       wiring resistance.
     - The array is drawn. Its layout script computes the source resistance that the output
       cells do not share with the reference, 0.080 ohm at the high-end metal3 sheet, or 112 uV at
       full scale against a 0.5 mV bound, and draws no GDS above the bound.
     - fixed

Review of the first cut
-----------------------

The landed leaf cells, top level, sequencer and benches were read, and the whole CI was run on a
clean clone in a folder whose path has capitals.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - FC-1
     - In a folder whose path has capitals, classify wrote the compiled Icarus sequencer's
       absolute path into its decks, ngspice lowercased it and the co-simulation ran with no
       logic. Every code read 000 and the four code rows failed, because the script only looked
       for lines starting with "Error".
     - serious
     - Every whole-channel bench runs the sequencer as a Verilator model, whose path keeps its
       case. classify fails on "Unable to open", on a mismatched-count warning and on an error
       line. Icarus stays for the sequencer's own testbench, and the retry of a hung start is
       gone with the second thread.
     - Rows ``code_m65`` to ``code_p85`` in the whole CI run on a clean clone in a folder with
       capitals; unit tests of classify on hand-written logs
     - fixed
   * - FC-2
     - The thresholds bench held MEAS high for 98 us and preset the residual before each strobe,
       so the drift of the electrode within a real window (about +0.5 mV at -75 mV by estimate)
       was left out.
     - serious
     - Every bisection step is a channel window: CHEN at tick 48, MEAS at tick 52, each tap
       compared at the strobe where the binary search compares it, the residual preset only
       while MEAS is low. The bench states that it leaves out noise.
     - ``thresholds`` at every corner, rows ``thr_*`` and the project rows ``thr_*_corners``
     - fixed
   * - FC-3
     - The -75 mV threshold reached -8.92 mV at three sigma at ff_hot (30 samples) against 8 mV.
       About 4.8 mV is fixed (the ratiometric string and the electrode drop), and the op-amp and
       the difference network's ratio give most of the random part.
     - serious
     - The chain stores its own offset while its inputs are held at VSS (CHEN high, MEAS low):
       two 1 pF MIM capacitors couple the tap and the subtractor output to the preamplifier,
       whose gates are tied to the string centre until MEAS rises. The preamplifier pair grew
       to 64 um2. The -75 mV threshold reads -7.40 mV at ff_hot, so our own 7 mV aim is missed
       by 0.4 mV, because most of the mean is the ratiometric shift. Doubled preamplifier loads
       gained 0.17 mV but raised the chain's power at a crossing, and were withdrawn.
     - ``thresholds`` with 30 samples at every corner, ``opamp_ac``, ``chain_power``, classify
     - fixed
   * - FC-4
     - High-range full scale was 1.362 mA at ss_cold on the schematic, 2.7% low before any layout,
       because the diode-connected reference cells sat at 0.6 to 0.73 V and the outputs near
       0.31 V.
     - serious
     - The reference branch runs through a replica of the shared cascode, on the cascode's own
       gate, and of a steering switch. Full scale is 1.393 to 1.394 mA over the corners.
     - ``dac_high`` at every corner on the extracted array; the project row ``fs_high_mismatch``
       (20 samples at tt)
     - fixed
   * - FC-5
     - Without VDDA the IREF pin has no path to ground, so the reference source drives it to its
       own compliance across 1.8 V devices.
     - moderate
     - Two diode-connected nfet_01v8 in series from IREF to VSS clamp the pin with no supply, at
       1.45 to 1.60 V over the corners, and leak 1.5 to 28 nA with VDDA up. A clamp gated by
       VDDA followed the ramp to 2.51 V and was dropped.
     - Record ``vdda_ramp`` (VDDA ramped last, then one cycle) at every corner
     - fixed
   * - FC-6
     - The current between pulses (10.9 to 17.8 uA against the 5 uA stretch) is set by the two
       5 uA copies that feed the cascode-gate stack from VHV all the time.
     - moderate
     - The sequencer's bias enable (BEN) rises three ticks before the first cathodic edge and
       falls with the train. It stops both copies, and VCG is held from VDDA with no current
       while it is low.
     - ``idle`` at every corner (stretch row ``idle_current``); the sequencer testbench checks
       the three ticks and the hold after EN falls
     - fixed
   * - FC-7
     - Found with the reference replica of FC-4. With EN high while VHV ramps (record
       ``vhv_ramp``), the replica's cascode and switch are off while VHV is low, the reference
       cells lose their drain current, and the transient stops at VHV = 1.27 V.
     - moderate
     - The replica's switch takes its gate from VDDA, and VCG is held from VDDA while VHV is
       missing. Normal use still keeps EN low until VHV is in range.
     - Record ``vhv_ramp`` at every corner, which now runs to its end
     - fixed
   * - FC-8
     - Found with the cycle model. At code 111 in the high range the sink leaves compliance
       from 1.8 times the nominal load at tt (1.6 times at ss_cold), because the phase needs
       1.4 mA times R plus the electrode's swing, so balancing stops converging there. The plan
       named only 2.6 times.
     - moderate
     - None in the circuit, since VHV bounds it. The datasheet gives the model's load table, so
       a user lowers the code for a larger load.
     - ``make model`` load sweep; the datasheet's load table
     - documented
   * - FC-9
     - The noise estimate of DR-9 meets more fully-on 5 V devices than the three switches in the
       path: the bridge's bottom-gate drivers and the DAC's steering level shifters read nan in
       .noise.
     - minor
     - Each switch in the signal path gets 4kT Ron. The devices outside the path are left out
       of the total, and the model bench lists them in its output.
     - ``model`` bench at every corner; unit test of the correction on a resistor network
     - fixed

Review of the signed-off design
-------------------------------

The whole CI was run on a clean clone in a folder whose path has capitals, held-out residual
and load cases were run on transistors and against the model, and the landed circuits, benches
and model were read. The two findings on the model (SD-1, SD-2) were repaired with the
impedance-measurement mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - SD-1
     - The model bench fitted the phase mismatch to output-stage pulses at codes 111 and 001
       from 0 mV at the nominal load, and ``agree_mv`` compared the model with the channel on
       that same case, so a wrong compliance curve or DAC gain would still pass.
     - serious
     - ``agree_mv`` is the worst of three whole-channel cycles that the fit never used, each run
       up to the latch: code 101 from 0 mV, code 111 at 1.4 times the load, and code 111 from
       -40 mV. Each case is printed. The fitted case is no longer run on transistors. The 1.4
       times case is the worst, at about 0.3 to 0.4 mV against the row's 3 mV.
     - ``model`` at every corner, row ``model_agreement`` (``agree_c101_mv``,
       ``agree_k1p4_mv``, ``agree_m40_mv``); unit tests of the worst pick in both orders
     - fixed
   * - SD-2
     - The model set every offset to zero, read the electrode without the chain's draw times
       its resistance, counted the subtractor's noise once and left out kT/C of the store, and
       had no threshold spread.
     - serious
     - The preamplifier's offset over the gain stays after the store. Each decision reads the
       electrode plus the chain's draw times R, with the drift to its own strobe, so the
       string's centring cancels it at the nominal load (threshold 4 at +0.03 mV, tt) and
       not at 2.6 times (-1.89 mV). The store and each strobe sample the noise, and kT/C of
       the store is added (158.6 uV a decision at tt, from 111.8). Each simulated chip draws
       its seven thresholds once from a covariance computed from the chain's device areas and
       the kit's matching coefficients. With the mends the held-out cycle at code 101 latches
       100, as on transistors.
     - ``model`` at every corner; the note on the model's window read; the README compares
       the model's sigma with the thresholds rows at each corner
     - fixed
   * - SD-3
     - No run showed the op-amp's stability in the store state. With CHEN high and MEAS low the
       subtractor output drives the whole 1 pF store capacitor into MID, and the amplifier wakes
       in that state and must settle to the value that it stores.
     - moderate
     - ``opamp_ac`` runs both states and prints the worse as ``pm_deg``. MID and the tap come
       from the string itself, not from an ideal source. The store state read 66.4, 72.5 and
       60.1 degrees at tt, ss_cold and ff_hot, so the zero-nulling resistor was lengthened
       from 80 to 120 um. The store state then reads 73.3, 80.8 and 65.6 degrees, and the
       subtractor's step still settles to 0.1% within 2 us at every corner.
     - ``opamp_ac`` at every corner (``pm_measure_deg``, ``pm_store_deg``), row ``opamp_pm``;
       the note on the op-amp's store state; the record ``subtractor_settle``
     - fixed
   * - SD-4
     - The code rows are read after a pulse at code 000, so no 1.4 mA steer-off, bridge opening
       or electrode swing comes before the store as it does in use.
     - moderate
     - A recorded run at code 111 in the high range. At each corner a first pulse from 0 mV
       gives the residual that the pulse leaves (2.58 mV at tt), and each preset is the wanted
       residual less that, so the window reads -65, -10, +35 and +85 mV.
     - Record ``classify_111`` at every corner (``make records``); unit tests of the presets
     - fixed; the codes are 001, 011, 101 and 111 at every corner
   * - SD-5
     - The fault ``top_switch_early`` was caught by ``charge_mismatch``, so every CI reran its
       60 mismatch samples (1,580 s), and ``thresholds``, ``balance`` and ``balance_low`` took
       most of the remaining CPU time.
     - serious (run time)
     - The fault is aimed at the project row ``charge_mismatch_nominal`` (balance at every
       corner, no samples), which reads 1.38 to 1.77% under the fault. Because the channel
       simulates the drawn bridge's extraction, the fault's copy runs the bridge from its
       patched schematic. The balance pulse caps its step at 50 ns in place of 2 ns, since
       every edge is a breakpoint. Both balance figures moved by under 0.001% at every corner,
       and a run takes about a seventh of the time. ``thresholds`` keeps its 20 ns cap,
       because 50 ns moved two thresholds by one bisection step (0.156 mV) against 0.6 mV of
       margin at ff_hot.
     - Fault check of ``charge_mismatch_nominal``; one run of each balance bench before and
       after at every corner
     - fixed for the fault and the balance benches; the whole CI took 2,393 s on 23626ce, with
       three blocks extracted and four configurations
   * - SD-6
     - On a fresh clone ``make typ``, ``make model RES=85m`` and ``make mc`` stopped with no
       ``build/layout/bunstim_array.gds``, because they did not depend on the layouts.
     - serious (use)
     - Every target that simulates depends on ``layout``.
     - ``tests/test_make_targets.py`` in ``make unit``: in a copy of the tracked tree without
       ``build/``, ``make -n`` of each target that simulates must run the recipe of every GDS
       that the configuration's layout keys name before its first signoff command. The test
       fails when make or git is missing.
     - fixed
   * - SD-7
     - The pin tables gave STIM and RET -0.1 V to VHV, and the idle figure was called the
       current between pulses, though it holds with EN low after a train.
     - minor
     - Both cells state what the runs show.
     - The pin tables and idle rows of the datasheet and the README
     - documented
   * - Minor
     - The note on the cascode-gate bias enable said that ``dac_high`` sees VCG wake up, but it
       averages from 3 to 11.5 us, 1 us after the steering edge.
     - minor
     - The note now says that ``dac_high`` reads the settled gate, and that ``balance`` and
       ``channel`` see its wake-up. No row moves.
     - The note on the cascode-gate bias enable
     - fixed

Review of the plan beyond the specification
-------------------------------------------

The new sections of the plan (the drawn output stage and comparator, the run time, and the
impedance-measurement mode) were read by one reader who had no part in them. The findings on
the mode (BP-1 to BP-3) were repaired when the mode was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - BP-1
     - Offset regulation and pulse modulation are sized for 10 nF. On 3.85 nF (2.6 times the
       load) one regulation moves the electrode 98.8 mV, twice the short band's width, and
       with the code limited to 011 the window swings for ever.
     - serious
     - In bands 110 and 111 offset regulation (10 ticks) replaces pulse modulation, and the
       regulations of codes 001, 010, 101 and 110 last 6 ticks in band 110 and 4 in band 111.
       In the model every simulated chip then converges at every load from 0.2 to 2.6 times
       at every corner. At 1.2 times the load the probe reads near the 50 mV threshold, and
       where it falls in band 110 the 6-tick regulations need more than three windows from
       +-100 mV, so the plan's claim of convergence from the third window does not hold there.
     - Rows ``imm_converge_p85`` and ``imm_converge_m65`` at every corner; the sequencer's
       testbench (regulation lengths by band); the model's load sweep in the datasheet
     - fixed; convergence from the third window at 1.2 times is documented
   * - BP-2
     - A probe at low range on 2.6 times the load holds code 111; if RANGE then rises in the
       train, 1.4 mA into 5.2 kOhm needs 7.8 V.
     - serious
     - The band is held, not the code. The code in use is the smaller of CODE and the band's
       limit for RANGE, taken whenever CODE and RANGE are sampled (tick 74 and while idle).
     - The sequencer's testbench: CODE and RANGE changed during trains in every band
     - fixed
   * - BP-3
     - 23 ticks of short before the probe keep -9.5 mV of a -20 mV residual at 0.2 times the
       load, so the 8.4 mV probe reads below 0 mV and raises IMERR on a sound electrode; 27
       ticks after the probe leave 71 to 100 pC of its 240 pC.
     - moderate
     - The probe starts once both shorts have been closed for 160 ticks (idle ticks with both
       shorts closed count), and both shorts close for 100 ticks after it. The model leaves
       under 10 pC after the probe's short at every load (8.97 pC at 0.2 times, tt).
     - The sequencer's testbench (the 160 and 100 ticks); rows ``imm_band_0p2`` and
       ``imm_code_0p2``; ``imm_p85`` and ``imm_m65``, whose charge pulse follows the short
     - fixed
   * - BP-4
     - ngspice draws mismatch from W and L, so placement moves no sample, and a row of 8 mV
       or 1% on a drawn block alone can't see its layout. 0.6 pF more on STIM is 0.6% of a
       low-range pulse at code 001, and 10 fF more on XN than on XP moves the -75 mV threshold
       by 0.6 mV, its margin at ff_hot.
     - moderate
     - The bridge's own row is read at low range and code 001. Each drawn block runs beside a
       renamed copy of its schematic in one deck, with project rows on the difference: the
       bridge's net charge within 1 pC (C(STIM) - C(RET) printed), the comparator's outer
       thresholds within 0.3 mV at ss_cold and ff_hot. The bridge is an exact mirror (51.2 fF
       of wiring on each electrode), and XP and XN are drawn alike (121.35 and 121.42 fF).
       In the channel's windows the drawn comparator still moves the +75 mV threshold by up
       to 1.02 mV against its schematic, mostly because the schematic's latch carries a
       strobe-history error that the drawn wiring dilutes. The threshold string is centred
       on the chain's draw through STIM, so the channel's thresholds hold with the drawn
       comparator.
     - ``hbridge_balance`` (rows ``hbridge_charge_mismatch``, ``hbridge_layout_charge``),
       ``comparator_layout`` (rows ``comparator_layout_m75``, ``comparator_layout_p75``), the
       record ``comparator_layout_windows``, and the threshold rows of the channel on the
       extracted comparator; the notes on the comparator in the channel and on the centring
     - fixed; the windowed shift is a listed miss
   * - BP-5
     - Faults aimed at short rows alone do not bring CI to 30 minutes: the channel's rows took
       1,777 s with no fault time, and the plan adds two extracted blocks to every channel run
       and 90 comparator samples.
     - moderate
     - The full-scale and balance benches cap their step at 50 ns in place of 2 ns, the
       top-switch fault reruns one balance run a corner, the modulation slip is caught by the
       adjustment currents in one short run a corner, and no run simulates more than three
       cycles of pulses. The mode's long runs start ahead of the project's mismatch rows. The
       per-run times and the whole CI's time are in the README.
     - The whole CI run and its run-time table in the README
     - fixed within the 40 minutes: with the impedance-measurement mode the whole CI took
       1,826 s on a29ef7b (2,530 s on 58a1611), just over the 30 minutes aimed at
