// Sequencer as it was before the impedance-measurement mode, the reference for IMM low.
`timescale 1ns / 1ps

module bunstim_seq_reference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] code,
    input  logic       range_sel,
    input  logic       comp,       // high: residual above the selected threshold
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
    output logic       bias_en     // cascode-gate bias of the output stage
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
  localparam int unsigned SAMPLE = 74;
  localparam int unsigned SHORT_END = 88;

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

  logic       enabled;

  assign live = rst_sync[1];
  assign enabled = en_sync[1];

  // CYCLE STATE
  logic       running;
  logic [6:0] tick;
  logic       running_next;
  logic [6:0] tick_next;

  always_comb begin
    running_next = running;
    tick_next = tick;
    if (!running) begin
      if (enabled) begin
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
    end else if (!live) begin
      running <= 1'b0;
      tick <= 7'(SHORT_END);
    end else begin
      running <= running_next;
      tick <= tick_next;
    end

  // STIMULATION SETTING
  // Taken while idle and once a cycle after the regulation, so both phases and the
  // action of a cycle use one setting and the array gate settles before the next pulse.
  logic [2:0] code_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_q <= '0;
      range_q <= 1'b0;
    end else if (!running_next || tick_next == 7'(SAMPLE)) begin
      code_q <= code;
      range_q <= range_sel;
    end

  // BINARY SEARCH
  // Each decision picks the next tap on the edge that stores it, so the tap has its
  // whole half tick to settle before the strobe.
  logic [2:0] search;
  logic       found_sign;
  logic [3:0] threshold;

  assign found_sign = search[2];

  always_comb begin
    threshold = 4'd0;
    if (running_next)
      case (tick_next)
        7'(COMPARE):     threshold = 4'd4;
        7'(COMPARE + 1): threshold = 4'd2 + {comp, 2'b00};
        7'(COMPARE + 2): threshold = 4'd1 + {found_sign, 2'b00} + {2'b00, comp, 1'b0};
        default:         threshold = 4'd0;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) search <= '0;
    else if (running)
      case (tick)
        7'(COMPARE):     search[2] <= comp;
        7'(COMPARE + 1): search[1] <= comp;
        7'(COMPARE + 2): search[0] <= comp;
        default: ;
      endcase

  // Comparator strobe: raised on the falling edge inside a compare tick and dropped on the next
  // rising edge, so the tap has half a tick to settle. The two flops never change together.
  logic strobe_fall;
  logic strobe_rise;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) strobe_fall <= 1'b0;
    else if (running && tick >= 7'(COMPARE) && tick <= 7'(COMPARE + 2)) strobe_fall <= ~strobe_fall;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) strobe_rise <= 1'b0;
    else strobe_rise <= strobe_fall;

  assign comp_clk = strobe_fall ^ strobe_rise;

  // CODE AND DECODE
  logic [2:0] code_latched;
  logic       short_action;
  logic       regulate;
  logic       regulate_anodic;
  logic       pm_cathodic;
  logic       pm_anodic;

  assign code_latched = {found_sign, search[1], comp};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q <= '0;
      spm1 <= 1'b0;
      spm0 <= 1'b0;
      spi <= 1'b0;
    end else if (running && tick == 7'(LATCH - 1)) begin
      q <= code_latched;
      spm1 <= code_latched == 3'b000 || code_latched == 3'b111;
      spm0 <= code_latched != 3'b000 && code_latched != 3'b111
              && code_latched != 3'b011 && code_latched != 3'b100;
      spi <= code_latched[2];
    end

  assign short_action = !spm1 && !spm0;
  assign regulate = spm0;
  assign regulate_anodic = !spi;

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

  assign t = tick_next;
  assign cathodic_steer = running_next && t < 7'(CATHODIC_END);
  assign anodic_steer = running_next && t >= 7'(ANODIC_STEER) && t < 7'(ANODIC_END);
  assign in_action = running_next && t >= 7'(ACTION) && t < 7'(SHORT_END);
  assign regulation_steer = in_action && regulate && t >= 7'(REGULATE) && t < 7'(REGULATE_END);

  always_comb begin
    next_bots = running_next && (t == 7'(LAST) || t <= 7'(CATHODIC_END));
    next_topr = running_next && t <= 7'(CATHODIC_END);
    next_botr = anodic_steer || (running_next && (t == 7'(ANODIC_BOTTOM) || t == 7'(ANODIC_END)));
    next_tops = anodic_steer || (running_next && t == 7'(ANODIC_END));
    if (in_action && regulate && t <= 7'(REGULATE_END)) begin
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
      {chen, meas} <= '0;
      tap <= '0;
    end else if (!live) begin
      {tops, topr, bots, botr} <= '0;
      {st0, st1, st2, stor, stpm} <= '0;
      {chen, meas} <= '0;
      tap <= '0;
    end else begin
      tops <= next_tops;
      topr <= next_topr;
      bots <= next_bots;
      botr <= next_botr;
      {st2, st1, st0} <= (cathodic_steer || anodic_steer) ? code_q : 3'b000;
      stpm <= (cathodic_steer && pm_cathodic) || (anodic_steer && pm_anodic);
      stor <= regulation_steer;
      chen <= running_next && t >= 7'(CHAIN_ON) && t < 7'(LATCH);
      meas <= running_next && t >= 7'(WINDOW) && t < 7'(LATCH);
      for (int k = 1; k <= 7; k++) tap[k] <= threshold == 4'(k);
    end

  // SHORTS
  // The reset's own pair is cleared as RST_N rises, so a reset released before the first
  // clock edge never shorts a preset electrode. After a train the shorts hold the electrode.
  logic reset_short;
  logic short_stim;
  logic short_ret;
  logic train_end;

  always_ff @(posedge clk or posedge rst_n)
    if (rst_n) reset_short <= 1'b0;
    else reset_short <= 1'b1;

  assign train_end = running && !running_next;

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
    end else if (train_end) begin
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
