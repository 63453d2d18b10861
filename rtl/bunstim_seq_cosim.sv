// Sequencer behind one input and one output vector, for the Verilator co-simulation.
`timescale 1ns / 1ps

// The co-simulation shim reorders separate ports, so the pins travel as two vectors whose
// most significant bit is the sequencer's first port.
module bunstim_seq_cosim (
    input  logic [8:0]  inputs,   // clk rst_n en code[2:0] range_sel comp imm
    output logic [33:0] outputs   // tops .. meas, tap[7:1], comp_clk, q[2:0], spm1 spm0 spi, bias_en, prb, imcode[2:0], imerr
);

  bunstim_seq sequencer (
      .clk      (inputs[8]),
      .rst_n    (inputs[7]),
      .en       (inputs[6]),
      .code     (inputs[5:3]),
      .range_sel(inputs[2]),
      .comp     (inputs[1]),
      .imm      (inputs[0]),
      .tops     (outputs[33]),
      .topr     (outputs[32]),
      .bots     (outputs[31]),
      .botr     (outputs[30]),
      .shs      (outputs[29]),
      .shr      (outputs[28]),
      .st0      (outputs[27]),
      .st1      (outputs[26]),
      .st2      (outputs[25]),
      .stor     (outputs[24]),
      .stpm     (outputs[23]),
      .range_q  (outputs[22]),
      .chen     (outputs[21]),
      .meas     (outputs[20]),
      .tap      (outputs[19:13]),
      .comp_clk (outputs[12]),
      .q        (outputs[11:9]),
      .spm1     (outputs[8]),
      .spm0     (outputs[7]),
      .spi      (outputs[6]),
      .bias_en  (outputs[5]),
      .prb      (outputs[4]),
      .imcode   (outputs[3:1]),
      .imerr    (outputs[0])
  );

endmodule
