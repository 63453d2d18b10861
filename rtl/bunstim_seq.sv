// Sequencer and decoder of the bunstim stimulator channel.
`timescale 1ns / 1ps

module bunstim_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] code,
    input  logic       range_sel,
    input  logic       comp,       // high: residual above the selected threshold
    input  logic       imm,        // measure the electrode before each train
    output logic       tops,
    output logic       topr,
    output logic       bots,
    output logic       botr,
    output logic       shs,
    output logic       shr,
    output logic       st0,
    output logic       st1,
    output logic       st2,
    output logic       stor,
    output logic       stpm,
    output logic       range_q,
    output logic       chen,
    output logic       meas,
    output logic [7:1] tap,
    output logic       comp_clk,
    output logic [2:0] q,
    output logic       spm1,
    output logic       spm0,
    output logic       spi,
    output logic       bias_en,    // cascode-gate bias of the output stage
    output logic       prb,        // probe current into STIM
    output logic [2:0] imcode,     // code in use
    output logic       imerr       // probe read below 0 mV
);

  // TICKS OF THE 90-TICK CYCLE
  localparam int unsigned LAST = 89;
  localparam int unsigned ANODIC_BOTTOM = 29;
  localparam int unsigned ANODIC_STEER = 30;
  localparam int unsigned CATHODIC_END = 20;
  localparam int unsigned ANODIC_END = 50;
  localparam int unsigned CHAIN_ON = 48;
  localparam int unsigned WINDOW = 52;
  localparam int unsigned COMPARE = 57;
  localparam int unsigned LATCH = 60;
  localparam int unsigned ACTION = 61;
  localparam int unsigned REGULATE = 62;
  localparam int unsigned REGULATE_END = 72;
  localparam int unsigned REGULATE_END_110 = 68;
  localparam int unsigned REGULATE_END_111 = 66;
  localparam int unsigned SAMPLE = 74;
  localparam int unsigned SHORT_END = 88;

  // TICKS OF THE IMPEDANCE PROBE
  // The probe's own ticks count from its first one. Both shorts must have been closed for
  // SETTLE ticks before it, and the chain stores its offset over the last STORE of them.
  localparam int unsigned SETTLE = 160;
  localparam int unsigned STORE = 4;
  localparam int unsigned PROBE_COMPARE = 20;
  localparam int unsigned PROBE_LATCH = 23;
  localparam int unsigned PROBE_SHORT = 24;
  localparam int unsigned PROBE_LAST = 123;

  // RESET AND ENABLE SYNCHRONISERS
  logic [1:0] rst_sync;
  logic [1:0] en_sync;
  logic       live;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= '0;
    else rst_sync <= {rst_sync[0], 1'b1};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) en_sync <= '0;
    else en_sync <= {en_sync[0], en};

  // IMM passes the same two stages, so it is read at the edge that reads EN.
  logic [1:0] imm_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) imm_sync <= '0;
    else imm_sync <= {imm_sync[0], imm};

  logic       enabled;
  logic       measure;

  assign live = rst_sync[1];
  assign enabled = en_sync[1];
  assign measure = imm_sync[1];

  // CYCLE STATE
  logic       running;
  logic [6:0] tick;
  logic       running_next;
  logic [6:0] tick_next;
  logic       settling;        // shorts closed ahead of the probe
  logic       probing;         // probe and the shorts after it
  logic [7:0] probe_tick;
  logic       settling_next;
  logic       probing_next;
  logic [7:0] probe_tick_next;
  logic       starting;
  logic [7:0] closed;          // ticks with both shorts closed, up to SETTLE
  logic [7:0] closed_next;
  logic       short_stim;
  logic       short_ret;

  assign starting = !running && !settling && !probing && enabled;
  assign closed_next = !(short_stim && short_ret) ? 8'd0
                       : (closed == 8'(SETTLE)) ? closed : closed + 8'd1;

  always_comb begin
    running_next = running;
    tick_next = tick;
    settling_next = settling;
    probing_next = probing;
    probe_tick_next = probe_tick;
    if (settling || probing) begin
      probe_tick_next = probe_tick + 8'd1;
      if (!enabled) begin
        settling_next = 1'b0;
        probing_next = 1'b0;
      end else if (settling && closed_next >= 8'(SETTLE) && probe_tick >= 8'(STORE - 1)) begin
        settling_next = 1'b0;
        probing_next = 1'b1;
        probe_tick_next = 8'd0;
      end else if (probing && probe_tick == 8'(PROBE_LAST)) begin
        probing_next = 1'b0;
        running_next = 1'b1;
        tick_next = 7'(SHORT_END);
      end
    end else if (!running) begin
      if (enabled && measure) begin
        settling_next = 1'b1;
        probe_tick_next = 8'd0;
      end else if (enabled) begin
        running_next = 1'b1;
        tick_next = 7'(SHORT_END);
      end
    end else if (tick == 7'(SHORT_END - 1) && !enabled) begin
      running_next = 1'b0;
    end else begin
      tick_next = (tick == 7'(LAST)) ? 7'd0 : tick + 7'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      tick <= 7'(SHORT_END);
      settling <= 1'b0;
      probing <= 1'b0;
      probe_tick <= '0;
      closed <= '0;
    end else if (!live) begin
      running <= 1'b0;
      tick <= 7'(SHORT_END);
      settling <= 1'b0;
      probing <= 1'b0;
      probe_tick <= '0;
      closed <= '0;
    end else begin
      running <= running_next;
      tick <= tick_next;
      settling <= settling_next;
      probing <= probing_next;
      probe_tick <= probe_tick_next;
      closed <= closed_next;
    end

  // STIMULATION SETTING
  // Taken while idle and once a cycle after the regulation, so both phases and the
  // action of a cycle use one setting and the array gate settles before the next pulse.
  // A measured train holds its band and limits the code each time it is taken.
  logic [2:0] code_q;
  logic       mode;            // train measured before it started
  logic [2:0] band;
  logic       mode_next;
  logic [2:0] band_next;
  logic [2:0] limit;
  logic       probe_latch;
  logic [2:0] code_latched;

  function automatic logic [2:0] code_limit(input logic [2:0] measured, input logic high_range);
    if (!measured[2]) return 3'b000;
    if (!high_range) return 3'b111;
    case (measured[1:0])
      2'b10:   return 3'b100;
      2'b11:   return 3'b011;
      default: return 3'b111;
    endcase
  endfunction

  always_comb begin
    mode_next = mode;
    band_next = band;
    if (starting) begin
      mode_next = measure;
      band_next = 3'b000;
    end else if (probe_latch) begin
      band_next = code_latched;
    end else if (!running_next && !settling_next && !probing_next) begin
      mode_next = 1'b0;
    end
  end

  assign limit = code_limit(band_next, range_sel);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= 1'b0;
      band <= '0;
      imerr <= 1'b0;
    end else if (!live) begin
      mode <= 1'b0;
      band <= '0;
      imerr <= 1'b0;
    end else begin
      mode <= mode_next;
      band <= band_next;
      imerr <= mode_next && (probe_latch ? !code_latched[2] : imerr && !starting);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_q <= '0;
      range_q <= 1'b0;
    end else if (!running_next || tick_next == 7'(SAMPLE)) begin
      code_q <= (mode_next && code > limit) ? limit : code;
      range_q <= range_sel;
    end

  assign imcode = code_q;

  // BINARY SEARCH
  // Each decision picks the next tap on the edge that stores it, so the tap has its
  // whole half tick to settle before the strobe.
  logic [2:0] search;
  logic       found_sign;
  logic [3:0] threshold;
  logic [1:0] step;            // decision of the tick now ending, 1 to 3
  logic [1:0] step_next;       // decision of the tick now starting

  function automatic logic [1:0] decision_step(input logic in_train, input logic [6:0] train_tick,
                                               input logic in_probe, input logic [7:0] probe_count);
    if (in_train && train_tick >= 7'(COMPARE) && train_tick <= 7'(COMPARE + 2))
      return 2'(train_tick - 7'(COMPARE)) + 2'd1;
    if (in_probe && probe_count >= 8'(PROBE_COMPARE) && probe_count <= 8'(PROBE_COMPARE + 2))
      return 2'(probe_count - 8'(PROBE_COMPARE)) + 2'd1;
    return 2'd0;
  endfunction

  assign found_sign = search[2];
  assign step = decision_step(running, tick, probing, probe_tick);
  assign step_next = decision_step(running_next, tick_next, probing_next, probe_tick_next);

  always_comb
    case (step_next)
      2'd1:    threshold = 4'd4;
      2'd2:    threshold = 4'd2 + {comp, 2'b00};
      2'd3:    threshold = 4'd1 + {found_sign, 2'b00} + {2'b00, comp, 1'b0};
      default: threshold = 4'd0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) search <= '0;
    else
      case (step)
        2'd1:    search[2] <= comp;
        2'd2:    search[1] <= comp;
        2'd3:    search[0] <= comp;
        default: ;
      endcase

  // Comparator strobe: raised on the falling edge inside a compare tick and dropped on the next
  // rising edge, so the tap has half a tick to settle. The two flops never change together.
  logic strobe_fall;
  logic strobe_rise;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) strobe_fall <= 1'b0;
    else if (step != 2'd0) strobe_fall <= ~strobe_fall;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) strobe_rise <= 1'b0;
    else strobe_rise <= strobe_fall;

  assign comp_clk = strobe_fall ^ strobe_rise;

  // CODE AND DECODE
  // On a small electrode (bands 110 and 111 of a measured train) an outer code regulates
  // in place of modulating, and the other regulations are shortened.
  logic       short_action;
  logic       regulate;
  logic       regulate_anodic;
  logic [6:0] regulate_end;
  logic       pm_cathodic;
  logic       pm_anodic;
  logic       small_electrode;
  logic       outer_code;

  assign code_latched = {found_sign, search[1], comp};
  assign probe_latch = probing_next && probe_tick_next == 8'(PROBE_LATCH);
  assign small_electrode = mode && band[2:1] == 2'b11;
  assign outer_code = code_latched == 3'b000 || code_latched == 3'b111;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q <= '0;
      spm1 <= 1'b0;
      spm0 <= 1'b0;
      spi <= 1'b0;
    end else if (running && tick == 7'(LATCH - 1)) begin
      q <= code_latched;
      spm1 <= outer_code && !small_electrode;
      spm0 <= code_latched != 3'b011 && code_latched != 3'b100 && (!outer_code || small_electrode);
      spi <= code_latched[2];
    end else if (probe_latch) begin
      q <= code_latched;
    end

  assign short_action = !spm1 && !spm0;
  assign regulate = spm0;
  assign regulate_anodic = !spi;
  assign regulate_end = (!small_electrode || q == 3'b000 || q == 3'b111) ? 7'(REGULATE_END)
                        : band[0] ? 7'(REGULATE_END_111) : 7'(REGULATE_END_110);

  // Pulse modulation owed to the next cycle; dropped whenever the train stops.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pm_cathodic <= 1'b0;
      pm_anodic <= 1'b0;
    end else if (!live || !running_next) begin
      pm_cathodic <= 1'b0;
      pm_anodic <= 1'b0;
    end else if (tick_next == 7'(ACTION)) begin
      pm_cathodic <= spm1 && spi;
      pm_anodic <= spm1 && !spi;
    end else if (tick_next == 7'(ANODIC_END + 1)) begin
      pm_cathodic <= 1'b0;
      pm_anodic <= 1'b0;
    end

  // LINE DECODE FOR THE TICK NOW STARTING
  logic [6:0] t;
  logic       cathodic_steer;
  logic       anodic_steer;
  logic       regulation_steer;
  logic       in_action;
  logic       next_bots, next_botr, next_tops, next_topr;
  logic       next_shs, next_shr;
  logic       probe_store;
  logic       probe_on;

  assign t = tick_next;
  assign cathodic_steer = running_next && t < 7'(CATHODIC_END);
  assign anodic_steer = running_next && t >= 7'(ANODIC_STEER) && t < 7'(ANODIC_END);
  assign in_action = running_next && t >= 7'(ACTION) && t < 7'(SHORT_END);
  assign regulation_steer = in_action && regulate && t >= 7'(REGULATE) && t < regulate_end;
  assign probe_store = settling_next && closed_next >= 8'(SETTLE - STORE);
  assign probe_on = probing_next && probe_tick_next < 8'(PROBE_LATCH);

  always_comb begin
    next_bots = running_next && (t == 7'(LAST) || t <= 7'(CATHODIC_END));
    next_topr = running_next && t <= 7'(CATHODIC_END);
    next_botr = anodic_steer || (running_next && (t == 7'(ANODIC_BOTTOM) || t == 7'(ANODIC_END)));
    next_tops = anodic_steer || (running_next && t == 7'(ANODIC_END));
    if (in_action && regulate && t <= regulate_end) begin
      next_bots = !regulate_anodic;
      next_botr = regulate_anodic;
      next_tops = regulate_anodic && t >= 7'(REGULATE);
      next_topr = !regulate_anodic && t >= 7'(REGULATE);
    end
    next_shr = (running_next && t >= 7'(WINDOW) && t < 7'(LATCH)) || (in_action && short_action);
    next_shs = in_action && short_action;
  end

  // Bridge and steering open at once in reset; the shorts close at the next edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {tops, topr, bots, botr} <= '0;
      {st0, st1, st2, stor, stpm} <= '0;
      {chen, meas, prb} <= '0;
      tap <= '0;
    end else if (!live) begin
      {tops, topr, bots, botr} <= '0;
      {st0, st1, st2, stor, stpm} <= '0;
      {chen, meas, prb} <= '0;
      tap <= '0;
    end else begin
      tops <= next_tops;
      topr <= next_topr;
      bots <= next_bots;
      botr <= next_botr;
      {st2, st1, st0} <= (cathodic_steer || anodic_steer) ? code_q : 3'b000;
      stpm <= (cathodic_steer && pm_cathodic) || (anodic_steer && pm_anodic);
      stor <= regulation_steer;
      chen <= (running_next && t >= 7'(CHAIN_ON) && t < 7'(LATCH)) || probe_store || probe_on;
      meas <= (running_next && t >= 7'(WINDOW) && t < 7'(LATCH)) || probe_on;
      prb <= probe_on;
      for (int k = 1; k <= 7; k++) tap[k] <= threshold == 4'(k);
    end

  // SHORTS
  // The reset's own pair is cleared as RST_N rises, so a reset released before the first
  // clock edge never shorts a preset electrode. After a train or a stopped probe the
  // shorts hold the electrode.
  logic reset_short;
  logic train_end;
  logic probe_stop;

  always_ff @(posedge clk or posedge rst_n)
    if (rst_n) reset_short <= 1'b0;
    else reset_short <= 1'b1;

  assign train_end = running && !running_next;
  assign probe_stop = (settling || probing) && !settling_next && !probing_next && !running_next;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      short_stim <= 1'b0;
      short_ret <= 1'b0;
    end else if (!live) begin
      short_stim <= 1'b0;
      short_ret <= 1'b0;
    end else if (running_next) begin
      short_stim <= next_shs;
      short_ret <= next_shr;
    end else if (settling_next || probing_next) begin
      short_stim <= !probing_next || probe_tick_next >= 8'(PROBE_SHORT);
      short_ret <= 1'b1;
    end else if (train_end || probe_stop) begin
      short_stim <= 1'b1;
      short_ret <= 1'b1;
    end

  assign shs = reset_short | short_stim;
  assign shr = reset_short | short_ret;

  // OUTPUT STAGE BIAS
  // Raised from the first synchroniser stage, three ticks before the first cathodic edge,
  // so the cascode gate settles before any current is steered. Held while the train runs
  // and dropped with the train at the end of the window in progress.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) bias_en <= 1'b0;
    else bias_en <= en_sync[0] || running_next;

endmodule
