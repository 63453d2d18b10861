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
  // its own comparator stand-in. Until a train is measured, every output they share must
  // match at every clock edge and reset edge.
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

  int reference_checks = 0;
  always @(clk or rst_n)
    #2 if (compare_reference) begin
      reference_checks++;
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

  int reset_unknowns = 0;

  task automatic count_unknowns(input string when);
    logic [31:0] outputs;
    outputs = {tops, topr, bots, botr, shs, shr, st0, st1, st2, stor, stpm, range_q, chen, meas,
               tap, comp_clk, q, spm1, spm0, spi, bias_en};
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

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures > 0 || reset_unknowns > 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
    $finish;
  end

  // Bounded by clock cycles: every section together takes about 610 cycles.
  localparam int CYCLE_LIMIT = 1000;

  initial begin
    repeat (90 * CYCLE_LIMIT) @(posedge clk);
    $display("FAIL: cycle limit reached");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $fatal(1, "cycle limit reached");
  end

endmodule
