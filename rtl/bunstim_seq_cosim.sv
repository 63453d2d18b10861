// Sequencer behind one input and one output vector, for the Verilator co-simulation.
`timescale 1ns / 1ps

// The co-simulation shim reorders separate ports, so the pins travel as two vectors whose
// most significant bit is the sequencer's first port.
module bunstim_seq_cosim (
    input  logic [7:0]  inputs,   // clk rst_n en code[2:0] range_sel comp
    output logic [28:0] outputs   // tops .. meas, tap[7:1], comp_clk, q[2:0], spm1 spm0 spi, bias_en
);

  bunstim_seq sequencer (
      .clk      (inputs[7]),
      .rst_n    (inputs[6]),
      .en       (inputs[5]),
      .code     (inputs[4:2]),
      .range_sel(inputs[1]),
      .comp     (inputs[0]),
      .imm      (1'b0),
      .tops     (outputs[28]),
      .topr     (outputs[27]),
      .bots     (outputs[26]),
      .botr     (outputs[25]),
      .shs      (outputs[24]),
      .shr      (outputs[23]),
      .st0      (outputs[22]),
      .st1      (outputs[21]),
      .st2      (outputs[20]),
      .stor     (outputs[19]),
      .stpm     (outputs[18]),
      .range_q  (outputs[17]),
      .chen     (outputs[16]),
      .meas     (outputs[15]),
      .tap      (outputs[14:8]),
      .comp_clk (outputs[7]),
      .q        (outputs[6:4]),
      .spm1     (outputs[3]),
      .spm0     (outputs[2]),
      .spi      (outputs[1]),
      .bias_en  (outputs[0]),
      .prb      (),
      .imcode   (),
      .imerr    ()
  );

endmodule
