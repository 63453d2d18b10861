// Self-checking testbench of the bunstim sequencer.
`timescale 1ns / 1ps

`include "tests/logic/bunstim_seq_reference.sv"

module bunstim_seq_tb;

  localparam real TICK = 500.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [2:0] code = 3'b111;
  logic       range_sel = 1'b1;
  logic       comp;
  logic       tops, topr, bots, botr, shs, shr;
  logic       st0, st1, st2, stor, stpm, range_q, chen, meas, comp_clk;
  logic [7:1] tap;
  logic [2:0] q;
  logic       spm1, spm0, spi;
  logic       bias_en;
  logic       imm = 1'b0;
  logic       prb;
  logic [2:0] imcode;
  logic       imerr;

  bunstim_seq dut (.*);

  always #(TICK / 2) clk = ~clk;

  // ELECTRODE AND COMPARATOR STAND-IN
  // The residual in mV, judged against the selected threshold while the strobe is high.
  // While PRB is high the comparator reads the probe voltage instead, so a decision taken
  // after the probe has stopped reads the residual and picks a wrong band.
  real residual_mv = 0.0;
  real probe_mv = 0.0;
  int  failures = 0;
  int  checks = 0;

  function automatic real threshold_mv(input logic [7:1] select);
    for (int k = 1; k <= 7; k++)
      if (select[k]) return -75.0 + 25.0 * (k - 1);
    return 1.0e9;
  endfunction

  logic decision = 1'b0;
  always @(posedge comp_clk) decision <= (prb ? probe_mv : residual_mv) > threshold_mv(tap);
  assign comp = decision;

  // Only the first failures are printed, since one slip can fail every later edge.
  localparam int PRINTED_FAILURES = 40;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= PRINTED_FAILURES) $display("FAIL at %0t: %s", $time, what);
      if (failures == PRINTED_FAILURES) $display("FAIL: further failures are counted, not printed");
    end
  endtask

  // REFERENCE
  // The sequencer as it was before the mode runs beside the device on the same inputs with
  // its own comparator stand-in. Until the first measured train, and again after the reset
  // that follows the last one, every output they share must match at every clock edge and
  // reset edge.
  logic        reference_comp_clk, reference_decision = 1'b0;
  logic [7:1]  reference_tap;
  logic [28:0] device_lines, reference_lines;
  bit          compare_reference = 1'b1;

  bunstim_seq_reference reference (
      .clk, .rst_n, .en, .code, .range_sel,
      .comp     (reference_decision),
      .tops     (reference_lines[28]),
      .topr     (reference_lines[27]),
      .bots     (reference_lines[26]),
      .botr     (reference_lines[25]),
      .shs      (reference_lines[24]),
      .shr      (reference_lines[23]),
      .st0      (reference_lines[22]),
      .st1      (reference_lines[21]),
      .st2      (reference_lines[20]),
      .stor     (reference_lines[19]),
      .stpm     (reference_lines[18]),
      .range_q  (reference_lines[17]),
      .chen     (reference_lines[16]),
      .meas     (reference_lines[15]),
      .tap      (reference_tap),
      .comp_clk (reference_comp_clk),
      .q        (reference_lines[6:4]),
      .spm1     (reference_lines[3]),
      .spm0     (reference_lines[2]),
      .spi      (reference_lines[1]),
      .bias_en  (reference_lines[0])
  );

  assign reference_lines[14:8] = reference_tap;
  assign reference_lines[7] = reference_comp_clk;
  assign device_lines = {tops, topr, bots, botr, shs, shr, st0, st1, st2, stor, stpm, range_q,
                         chen, meas, tap, comp_clk, q, spm1, spm0, spi, bias_en};

  always @(posedge reference_comp_clk)
    reference_decision <= residual_mv > threshold_mv(reference_tap);

  always @(clk or rst_n)
    #2 if (compare_reference) begin
      check(device_lines === reference_lines,
            $sformatf("IMM low: outputs %b, reference %b", device_lines, reference_lines));
      check(prb === 1'b0 && imerr === 1'b0 && imcode === reference.code_q,
            $sformatf("IMM low: PRB %b, IMERR %b, IMCODE %b, setting %b", prb, imerr, imcode,
                      reference.code_q));
    end

  // INVARIANTS
  logic bridge, steering;
  assign bridge = tops | topr | bots | botr;
  assign steering = st0 | st1 | st2 | stor | stpm;

  always @(bridge or shs or shr)
    #1 if (rst_n !== 1'bx) check(!(bridge && (shs || shr)), "a short overlaps a bridge line");

  always @(tops or topr)
    #1 check(!(tops && topr), "both top switches on");

  realtime tap_moved = 0;
  always @(tap) tap_moved = $realtime;
  always @(posedge comp_clk) begin
    check($realtime - tap_moved >= 200.0, "comparator strobe less than 200 ns after a tap change");
    check($onehot(tap), "strobe without exactly one tap");
  end
  always @(tap) check(comp_clk !== 1'b1, "tap moved while the strobe was high");

  // The cascode gate needs its bias three ticks before any group is steered.
  realtime bias_rose = 0;
  always @(posedge bias_en) bias_rose = $realtime;
  always @(posedge steering)
    #1 check(bias_en === 1'b1 && $realtime - bias_rose >= 1400.0,
             "steering without three ticks of output-stage bias");

  // CYCLE RECORDER
  // Counts ticks from the cathodic steering edge and records what each line did.
  int          tick_in_cycle = -1;
  logic [2:0]  steered_cathodic, steered_anodic;
  logic [7:1]  taps_seen[3];
  int          strobes;
  logic        range_cathodic, range_anodic;

  // The chain bias rises once a cycle, 42 ticks before the next cathodic edge.
  task automatic wait_cycle_start();
    @(posedge chen);
    repeat (42) @(posedge clk);
  endtask

  function automatic logic [7:1] one_hot(input int k);
    return 7'(1 << (k - 1));
  endfunction

  task automatic run_cycle(input real start_mv, input logic [2:0] expected,
                           input logic [7:1] t0, t1, t2, input string name);
    int strobe_count;
    residual_mv = start_mv;
    strobe_count = 0;
    // From the tick that starts the cathodic phase to the latch, 61 ticks later.
    repeat (57) @(posedge clk);
    fork
      begin
        repeat (3) begin
          @(posedge comp_clk);
          taps_seen[strobe_count] = tap;
          strobe_count++;
        end
      end
      begin
        repeat (5) @(posedge clk);
      end
    join
    #10;
    check(q == expected, $sformatf("%s: code %b, expected %b", name, q, expected));
    check(taps_seen[0] == t0 && taps_seen[1] == t1 && taps_seen[2] == t2,
          $sformatf("%s: taps %b %b %b", name, taps_seen[0], taps_seen[1], taps_seen[2]));
    check(spi == expected[2], $sformatf("%s: sign", name));
    check(spm1 == (expected == 3'b000 || expected == 3'b111), $sformatf("%s: pulse modulation", name));
    check(spm0 == (expected != 3'b000 && expected != 3'b111 && expected != 3'b011 && expected != 3'b100), $sformatf("%s: regulation", name));
  endtask

  // TIMING OF ONE CYCLE
  // Samples every line just after each rising edge and compares with the timing table.
  task automatic check_timing(input logic [2:0] setting, input bit pm_cathodic);
    logic [2:0] groups;
    for (int t = 0; t < 90; t++) begin
      #5;
      groups = {st2, st1, st0};
      if (t < 20) begin
        check(groups == setting && bots && topr && !botr && !tops, $sformatf("tick %0d: cathodic lines", t));
        check(stpm == pm_cathodic, $sformatf("tick %0d: pulse modulation line", t));
      end else if (t == 20) check(groups == 0 && bots && topr, "tick 20: bridge one tick after steering");
      else if (t > 20 && t < 29) check(!bridge && !steering, $sformatf("tick %0d: gap open", t));
      else if (t == 29) check(botr && !tops && !steering, "tick 29: anodic bottom one tick early");
      else if (t < 50) check(groups == setting && botr && tops && !bots && !topr, $sformatf("tick %0d: anodic lines", t));
      else if (t == 50) check(groups == 0 && botr && tops, "tick 50: bridge one tick after steering");
      else if (t >= 51 && t < 61) check(!bridge && !steering, $sformatf("tick %0d: window open", t));
      if (t >= 48 && t < 60) check(chen, $sformatf("tick %0d: chain bias", t));
      if (t >= 52 && t < 60) check(meas && shr && !shs, $sformatf("tick %0d: RET grounded, subtractor on", t));
      if (t == 60) check(!meas && !shr && !chen, "tick 60: RET released");
      check(bias_en, $sformatf("tick %0d: output-stage bias", t));
      @(posedge clk);
    end
  endtask

  // MEASURED TRAINS
  // Tick n of a sequence starts at the (n + 1)th rising edge after EN rises 100 ns into a
  // tick. The probe's first tick P follows 160 ticks with both shorts closed, from tick 6 on.
  realtime    both_closed_at = 0;
  realtime    strobe_times[$];
  logic       both_shorts;
  bit         owed_cathodic = 1'b0, owed_anodic = 1'b0;
  logic       expected_imerr = 1'b0;

  assign both_shorts = shs & shr;
  always @(posedge both_shorts) both_closed_at = $realtime;
  always @(posedge comp_clk) begin
    strobe_times.push_back($realtime);
    if (prb) check(meas && chen && shr && !shs, "probe strobe without RET short and subtractor");
  end

  function automatic logic [2:0] limit_of(input logic [2:0] band, input logic high_range);
    if (!band[2]) return 3'b000;
    if (!high_range) return 3'b111;
    if (band == 3'b110) return 3'b100;
    if (band == 3'b111) return 3'b011;
    return 3'b111;
  endfunction

  function automatic logic [2:0] smaller(input logic [2:0] a, input logic [2:0] b);
    return a < b ? a : b;
  endfunction

  // Lines at tick n of a sequence whose probe starts at tick probe_start.
  task automatic check_probe_tick(input int n, input int probe_start, input logic [2:0] band,
                                  input logic [2:0] in_use, input logic [2:0] q_before,
                                  input string name);
    int p;
    logic [7:1] expected_tap;
    p = n - probe_start;
    expected_tap = '0;
    if (p == 20) expected_tap = one_hot(4);
    if (p == 21) expected_tap = one_hot(2 + 4 * band[2]);
    if (p == 22) expected_tap = one_hot(1 + 4 * band[2] + 2 * band[1]);
    if (n < 2) begin
      check(!prb && !meas && !chen && !bridge && !steering,
            $sformatf("%s, tick %0d: acted before EN was read", name, n));
    end else if (p < 0) begin
      check(shs && shr && !prb && !meas && tap == 0 && !bridge && !steering,
            $sformatf("%s, tick %0d: shorts not closed ahead of the probe", name, n));
      check(chen == (p >= -4), $sformatf("%s, tick %0d: chain store %b", name, n, chen));
      check(imcode == 3'b000 && !imerr && q == q_before,
            $sformatf("%s, tick %0d: code in use %b or error %b before the band", name, n, imcode, imerr));
    end else if (p < 23) begin
      check(prb && meas && chen && shr && !shs && !bridge && !steering,
            $sformatf("%s, probe tick %0d: probe, subtractor or RET short off", name, p));
      check(tap == expected_tap, $sformatf("%s, probe tick %0d: tap %b", name, p, tap));
      check(q == q_before, $sformatf("%s, probe tick %0d: Q moved before the latch", name, p));
    end else if (p < 124) begin
      check(!prb && !meas && !chen && tap == 0 && shr && shs == (p >= 24) && !bridge && !steering,
            $sformatf("%s, probe tick %0d: lines after the probe", name, p));
      check(q == band && imcode == in_use && imerr == !band[2],
            $sformatf("%s, probe tick %0d: band %b, code in use %b, error %b", name, p, q, imcode, imerr));
    end else if (p == 124) begin
      check(!shs && !shr && !bridge && !steering, $sformatf("%s: train tick 88 not as with IMM low", name));
    end else if (p == 125) begin
      check(bots && !topr && !steering && !shs && !shr, $sformatf("%s: train tick 89 not as with IMM low", name));
    end
    if (n >= 1 && en) check(bias_en, $sformatf("%s, tick %0d: output-stage bias", name, n));
  endtask

  // Tick at which both shorts last closed, counted as in a sequence from the edge at
  // first_edge; a sequence closes them at tick 2 if they are open.
  function automatic int closed_tick(input realtime first_edge);
    if (!(shs && shr)) return 2;
    return $rtoi((both_closed_at - first_edge) / TICK + 1000.5) - 1000;
  endfunction

  // Raises EN with IMM high, follows every line to the train's first cathodic tick and
  // returns on that tick's rising edge.
  task automatic run_probe(input real level_mv, input logic [2:0] band, input logic [2:0] in_use,
                           input int expected_start, input string name);
    realtime    first_edge;
    int         probe_start;
    logic [2:0] q_before;
    probe_mv = level_mv;
    imm = 1'b1;
    @(posedge clk);
    #100;
    en = 1'b1;
    q_before = q;
    @(posedge clk);
    first_edge = $realtime;
    probe_start = closed_tick(first_edge) + 160;
    if (probe_start < 6) probe_start = 6;
    if (expected_start >= 0)
      check(probe_start == expected_start,
            $sformatf("%s: shorts closed at tick %0d, not as planned", name, probe_start - 160));
    strobe_times.delete();
    for (int n = 0; n <= probe_start + 125; n++) begin
      if (n > 0) @(posedge clk);
      #5;
      check_probe_tick(n, probe_start, band, in_use, q_before, name);
    end
    @(posedge clk);
    check(strobe_times.size() == 3, $sformatf("%s: %0d strobes in the probe", name, strobe_times.size()));
    foreach (strobe_times[k])
      check(strobe_times[k] == first_edge + (probe_start + 20 + k + 0.5) * TICK,
            $sformatf("%s: strobe %0d at %0t", name, k, strobe_times[k]));
    owed_cathodic = 1'b0;
    owed_anodic = 1'b0;
    expected_imerr = !band[2];
  endtask

  // One cycle from the rising edge of its tick 0 to that of the next cycle's.
  task automatic check_cycle(input real level_mv, input logic [2:0] steer,
                             input logic [2:0] window_code, input int regulation_ticks,
                             input string name);
    logic [2:0] groups;
    bit         modulation;
    bit         anodic;
    int         steered;
    modulation = (window_code == 3'b000 || window_code == 3'b111) && regulation_ticks == 0;
    anodic = !window_code[2];
    residual_mv = level_mv;
    steered = 0;
    for (int t = 0; t < 90; t++) begin
      #5;
      groups = {st2, st1, st0};
      if (t < 20)
        check(groups == steer && bots && topr && !botr && !tops && stpm == owed_cathodic,
              $sformatf("%s, tick %0d: cathodic lines, code %b", name, t, groups));
      if (t >= 30 && t < 50)
        check(groups == steer && botr && tops && !bots && !topr && stpm == owed_anodic,
              $sformatf("%s, tick %0d: anodic lines, code %b", name, t, groups));
      if (t == 60)
        check(q == window_code && spm1 == modulation && spm0 == (regulation_ticks > 0)
              && spi == window_code[2],
              $sformatf("%s: window %b with SPM1 %b SPM0 %b", name, q, spm1, spm0));
      if (t >= 61 && t < 88) begin
        if (stor) steered++;
        if (regulation_ticks > 0) begin
          if (t <= 62 + regulation_ticks)
            check(anodic ? botr && !bots && tops == (t >= 62) && !topr
                         : bots && !botr && topr == (t >= 62) && !tops,
                  $sformatf("%s, tick %0d: regulation bridge", name, t));
          else check(!bridge, $sformatf("%s, tick %0d: bridge after the regulation", name, t));
          check(stor == (t >= 62 && t < 62 + regulation_ticks) && !shs && !shr && !stpm,
                $sformatf("%s, tick %0d: regulation line", name, t));
        end else if (modulation) begin
          check(!bridge && !steering && !shs && !shr, $sformatf("%s, tick %0d: action after modulation", name, t));
        end else begin
          check(shs && shr && !bridge && !steering, $sformatf("%s, tick %0d: short action", name, t));
        end
      end
      check(imerr == expected_imerr && !prb, $sformatf("%s, tick %0d: IMERR %b or PRB %b", name, t, imerr, prb));
      @(posedge clk);
    end
    check(steered == regulation_ticks, $sformatf("%s: regulation of %0d ticks", name, steered));
    owed_cathodic = modulation && window_code[2];
    owed_anodic = modulation && !window_code[2];
  endtask

  function automatic bit running_lines();
    return bridge || steering || chen;
  endfunction

  // Drops EN and waits until the train has ended and the shorts have been closed for
  // the given number of ticks.
  task automatic stop_train(input int idle_ticks);
    en = 1'b0;
    wait (!bias_en && !running_lines());
    repeat (idle_ticks) @(posedge clk);
    check(shs && shr && !prb && !imerr && imcode == code, "idle after a measured train");
    expected_imerr = 1'b0;
  endtask

  // CASES OF THE MEASURED TRAINS
  logic [2:0] action_bands[3] = '{3'b101, 3'b110, 3'b111};
  logic [2:0] action_codes[8] = '{3'b000, 3'b001, 3'b010, 3'b011, 3'b100, 3'b101, 3'b110, 3'b111};
  logic [2:0] step_codes[5] = '{3'b111, 3'b010, 3'b101, 3'b101, 3'b111};
  logic       step_ranges[5] = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b0};
  int         drop_ticks[11] = '{-100, -2, 0, 5, 19, 20, 21, 22, 60, 120, 121};

  int reset_unknowns = 0;

  task automatic count_unknowns(input string when);
    logic [33:0] outputs;
    outputs = {tops, topr, bots, botr, shs, shr, st0, st1, st2, stor, stpm, range_q, chen, meas,
               tap, comp_clk, q, spm1, spm0, spi, bias_en, prb, imcode, imerr};
    if (^outputs === 1'bx) begin
      reset_unknowns++;
      $display("UNKNOWN %s: %b", when, outputs);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // RESET
    #(TICK * 0.3);
    repeat (2) @(posedge clk);
    #1 count_unknowns("in reset");
    check(shs && shr && !bridge && !steering && !bias_en, "reset: shorts closed, bridge open, no bias");
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 count_unknowns("after release");
    check(!bias_en, "idle after release: output-stage bias on with EN low");

    // NORMAL TRAIN AND THE FOUR RESIDUALS
    en = 1'b1;
    code = 3'b111;
    @(posedge topr);
    run_cycle(-65.0, 3'b001, 7'b0001000, 7'b0000010, 7'b0000001, "-65 mV");
    wait_cycle_start();
    run_cycle(-10.0, 3'b011, 7'b0001000, 7'b0000010, 7'b0000100, "-10 mV");
    wait_cycle_start();
    run_cycle(35.0, 3'b101, 7'b0001000, 7'b0100000, 7'b0010000, "+35 mV");
    wait_cycle_start();
    run_cycle(85.0, 3'b111, 7'b0001000, 7'b0100000, 7'b1000000, "+85 mV");
    for (int c = 0; c < 8; c++) begin
      logic [2:0] expected;
      real level;
      level = -87.5 + 25.0 * c;
      expected = 3'(c);
      wait_cycle_start();
      run_cycle(level, expected, one_hot(4), one_hot(2 + 4 * expected[2]),
                one_hot(1 + 4 * expected[2] + 2 * expected[1]), $sformatf("band %0d", c));
    end

    // TIMING TABLE, WITH AND WITHOUT OWED PULSE MODULATION
    residual_mv = 85.0;
    wait_cycle_start();
    wait_cycle_start();
    residual_mv = 0.0;
    check_timing(3'b111, 1'b1);
    check_timing(3'b111, 1'b0);

    // CODE AND RANGE CHANGED MID-CYCLE
    residual_mv = 0.0;
    wait_cycle_start();
    repeat (24) @(posedge clk);
    code = 3'b001;
    range_sel = 1'b0;
    @(posedge st0);
    repeat (5) @(posedge clk);
    check({st2, st1, st0} == 3'b111 && range_q, "gap change leaked into the anodic phase");
    wait_cycle_start();
    #5;
    check({st2, st1, st0} == 3'b001 && !range_q, "new setting not taken for the next cycle");
    repeat (35) @(posedge clk);
    #5;
    check({st2, st1, st0} == 3'b001 && !range_q, "anodic phase differs from the cathodic");
    code = 3'b111;
    range_sel = 1'b1;
    wait_cycle_start();
    wait_cycle_start();

    // RESET AT EVERY TICK
    for (int k = 0; k < 90; k++) begin
      residual_mv = 85.0;
      en = 1'b1;
      rst_n = 1'b1;
      wait_cycle_start();
      // Lands in the tick k after the cathodic edge, 100 ns after its rising edge.
      if (k > 0) repeat (k) @(posedge clk);
      #100;
      rst_n = 1'b0;
      #2;
      check(!bridge && !steering && !bias_en,
            $sformatf("reset at tick %0d: bridge, steering or bias still on", k));
      check(!shs && !shr || k >= 52, $sformatf("reset at tick %0d: shorts closed at once", k));
      @(posedge clk);
      #2;
      check(shs && shr, $sformatf("reset at tick %0d: shorts not closed at the next edge", k));
      count_unknowns($sformatf("reset at tick %0d", k));
      repeat (3) @(posedge clk);
      rst_n = 1'b1;
      repeat (3) @(posedge clk);
    end

    // EN DROPPED AT EVERY TICK
    for (int k = 0; k < 90; k++) begin
      int anodic_ticks;
      int bias_ticks;
      residual_mv = 85.0;
      en = 1'b1;
      wait_cycle_start();
      wait_cycle_start();
      if (k > 0) repeat (k) @(posedge clk);
      #100;
      en = 1'b0;
      anodic_ticks = 0;
      bias_ticks = 0;
      repeat (200) begin
        @(posedge clk);
        #5;
        if (botr && tops && {st2, st1, st0} != 0) anodic_ticks++;
        if (bias_en) bias_ticks++;
      end
      check(shs && shr && !bridge && !steering, $sformatf("EN low at tick %0d: not idle with shorts closed", k));
      check(!bias_en, $sformatf("EN low at tick %0d: output-stage bias still on when idle", k));
      // The bias stays on to tick 87, the end of the action. EN read two ticks late from
      // tick 86 on lets one more cycle run.
      check(bias_ticks == (k < 86 ? 87 - k : 177 - k),
            $sformatf("EN low at tick %0d: bias held %0d ticks", k, bias_ticks));
      if (k < 30) check(anodic_ticks == 20, $sformatf("EN low at tick %0d: anodic phase not finished", k));
      en = 1'b1;
      @(posedge st0);
      #5;
      check(!stpm, $sformatf("EN low at tick %0d: owed pulse modulation not dropped", k));
    end

    // IMM RAISED WHILE A TRAIN RUNS WITH IMM LOW
    // IMM is read only when EN starts a train, so the reference must still match.
    residual_mv = 0.0;
    wait_cycle_start();
    repeat (24) @(posedge clk);
    imm = 1'b1;
    repeat (3) wait_cycle_start();
    en = 1'b0;
    wait (!bias_en && !running_lines());
    repeat (10) @(posedge clk);
    compare_reference = 1'b0;

    // EACH BAND AT BOTH RANGES
    // The first probe follows a reset, whose own short is not counted. The others follow
    // an idle time with the shorts closed, partly counted for the band 101 run.
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    code = 3'b111;
    for (int r = 1; r >= 0; r--)
      for (int b = 0; b < 8; b++) begin
        logic [2:0] band;
        logic [2:0] in_use;
        string      name;
        band = 3'(b);
        range_sel = 1'(r);
        in_use = limit_of(band, range_sel);
        name = $sformatf("band %b, range %0d", band, r);
        run_probe(-87.5 + 25.0 * b, band, in_use, (r == 1 && b == 0) ? 162 : -1, name);
        check_cycle(0.0, in_use, 3'b011, 0, name);
        check_cycle(0.0, in_use, 3'b011, 0, name);
        stop_train(b == 5 ? 60 : 170);
      end

    // ACTIONS ON A SMALL ELECTRODE
    // Bands 110 and 111 regulate on the outer codes and shorten the other regulations;
    // band 101 keeps the actions of IMM low.
    range_sel = 1'b1;
    foreach (action_bands[i]) begin
      logic [2:0] band;
      logic [2:0] in_use;
      band = action_bands[i];
      in_use = limit_of(band, range_sel);
      run_probe(-87.5 + 25.0 * band, band, in_use, -1, $sformatf("actions, band %b", band));
      foreach (action_codes[j]) begin
        logic [2:0] window_code;
        int         ticks;
        window_code = action_codes[j];
        if (window_code == 3'b011 || window_code == 3'b100) ticks = 0;
        else if (window_code == 3'b000 || window_code == 3'b111) ticks = band[2:1] == 2'b11 ? 10 : 0;
        else ticks = band == 3'b111 ? 4 : band == 3'b110 ? 6 : 10;
        check_cycle(-87.5 + 25.0 * window_code, in_use, window_code, ticks,
                    $sformatf("band %b, window %b", band, window_code));
      end
      check_cycle(0.0, in_use, 3'b011, 0, $sformatf("band %b, after the actions", band));
      stop_train(170);
    end

    // RANGE AND CODE CHANGED IN A TRAIN
    // The band is held and the code in use is taken again at tick 74 of each cycle.
    range_sel = 1'b0;
    code = 3'b111;
    run_probe(85.0, 3'b111, 3'b111, -1, "band 111 at low range");
    foreach (step_codes[i]) begin
      logic [2:0] old_code, new_code;
      old_code = imcode;
      new_code = smaller(step_codes[i], limit_of(3'b111, step_ranges[i]));
      fork
        check_cycle(0.0, old_code, 3'b011, 0, $sformatf("setting step %0d", i));
        begin
          repeat (24) @(posedge clk);
          #100;
          code = step_codes[i];
          range_sel = step_ranges[i];
          repeat (49) @(posedge clk);
          #5;
          check(imcode == old_code, $sformatf("setting step %0d: code in use moved before tick 74", i));
          @(posedge clk);
          #5;
          check(imcode == new_code && range_q == step_ranges[i],
                $sformatf("setting step %0d: code in use %b at tick 74, expected %b", i, imcode, new_code));
        end
      join
    end
    check_cycle(0.0, imcode, 3'b011, 0, "after the setting steps");
    stop_train(10);

    // EN AND RESET DROPPED DURING THE SEQUENCE
    // EN is dropped 100 ns into tick k and is read at the third edge after that; a reset
    // acts at once. Either way no train follows, and the next probe waits for its shorts.
    range_sel = 1'b1;
    code = 3'b111;
    foreach (drop_ticks[i]) begin
      for (int by_reset = 0; by_reset < 2; by_reset++) begin
        realtime    first_edge;
        int         probe_start;
        int         drop;
        int         stop;
        logic [2:0] q_before;
        string      name;
        probe_mv = 60.0;
        imm = 1'b1;
        @(posedge clk);
        #100;
        en = 1'b1;
        q_before = q;
        @(posedge clk);
        first_edge = $realtime;
        probe_start = closed_tick(first_edge) + 160;
        if (probe_start < 6) probe_start = 6;
        drop = probe_start + drop_ticks[i];
        stop = drop + (by_reset ? 1 : 3);
        name = $sformatf("%s at probe tick %0d", by_reset ? "reset" : "EN low", drop_ticks[i]);
        for (int n = 0; n < stop; n++) begin
          if (n > 0) @(posedge clk);
          #5;
          check_probe_tick(n, probe_start, 3'b110, 3'b100, q_before, name);
          if (n == drop) begin
            #95;
            if (by_reset) rst_n = 1'b0;
            else en = 1'b0;
          end
        end
        if (by_reset) begin
          #2;
          check(!prb && !meas && !chen && tap == 0 && !bridge && !steering,
                $sformatf("%s: lines not open at once", name));
          check(q == 3'b000 && imcode == 3'b000 && !imerr, $sformatf("%s: band not cleared", name));
          @(posedge clk);
          #2;
          check(shs && shr, $sformatf("%s: shorts not closed at the next edge", name));
          en = 1'b0;
          repeat (3) @(posedge clk);
          rst_n = 1'b1;
        end else begin
          @(posedge clk);
          #5;
          check(!prb && !meas && !chen && tap == 0 && shs && shr && !bridge && !steering,
                $sformatf("%s: probe not stopped with both shorts closed", name));
          check(q == (drop_ticks[i] + 3 > 23 ? 3'b110 : q_before),
                $sformatf("%s: Q %b after the stop", name, q));
        end
        repeat (250) begin
          @(posedge clk);
          #5;
          check(!prb && !bridge && !steering && !chen && !bias_en && !imerr && imcode == code
                && (by_reset || shs && shr), $sformatf("%s: not idle after the stop", name));
        end
        run_probe(60.0, 3'b110, 3'b100, by_reset ? 162 : -1, $sformatf("probe after %s", name));
        check_cycle(0.0, 3'b100, 3'b011, 0, $sformatf("train after %s", name));
        stop_train(10);
      end
    end

    // IMM CHANGED WHILE A MEASURED TRAIN RUNS
    // The train keeps its band, its code in use and its shortened regulation.
    repeat (170) @(posedge clk);
    range_sel = 1'b1;
    code = 3'b111;
    run_probe(85.0, 3'b111, 3'b011, -1, "band 111 before IMM drops");
    fork
      check_cycle(-65.0, 3'b011, 3'b001, 4, "IMM dropped in tick 24");
      begin
        repeat (24) @(posedge clk);
        imm = 1'b0;
      end
    join
    check_cycle(-65.0, 3'b011, 3'b001, 4, "IMM low, band kept");
    check_cycle(85.0, 3'b011, 3'b111, 10, "IMM low, modulation still replaced");
    fork
      check_cycle(0.0, 3'b011, 3'b011, 0, "IMM raised in tick 30");
      begin
        repeat (30) @(posedge clk);
        imm = 1'b1;
      end
    join
    check_cycle(35.0, 3'b011, 3'b101, 4, "IMM high again, no probe");

    // IMM LOW AFTER A MEASURED TRAIN
    // The mode ends with the train, so the next train with IMM low starts as before.
    imm = 1'b0;
    stop_train(20);
    @(posedge clk);
    #100;
    en = 1'b1;
    repeat (5) @(posedge clk);
    owed_cathodic = 1'b0;
    owed_anodic = 1'b0;
    check_cycle(85.0, 3'b111, 3'b111, 0, "IMM low after band 111, outer code");
    check_cycle(-65.0, 3'b111, 3'b001, 10, "IMM low after band 111, regulation");
    check_cycle(0.0, 3'b111, 3'b011, 0, "IMM low after band 111, short");
    stop_train(10);

    // IMM LOW AFTER A RESET
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    compare_reference = 1'b1;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    en = 1'b1;
    repeat (3) begin
      residual_mv = -65.0;
      wait_cycle_start();
    end
    en = 1'b0;
    repeat (200) @(posedge clk);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // Bounded by clock cycles: every section together takes about 980 cycles.
  localparam int CYCLE_LIMIT = 1500;

  initial begin
    repeat (90 * CYCLE_LIMIT) @(posedge clk);
    $display("FAIL: cycle limit reached");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $fatal(1, "cycle limit reached");
  end

endmodule
