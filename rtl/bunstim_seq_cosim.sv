// Sequencer behind one input and one output vector, for the Verilator co-simulation.
`timescale 1ns / 1ps

// The co-simulation shim reorders separate ports, so the pins travel as two vectors whose
// most significant bit is the sequencer's first port.
module bunstim_seq_cosim (
    input  logic [7:0]  inputs,   // clk rst_n en code[2:0] range_sel comp
    output logic [27:0] outputs   // tops .. meas, tap[7:1], comp_clk, q[2:0], spm1 spm0 spi
);

  bunstim_seq sequencer (
      .clk      (inputs[7]),
      .rst_n    (inputs[6]),
      .en       (inputs[5]),
      .code     (inputs[4:2]),
      .range_sel(inputs[1]),
      .comp     (inputs[0]),
      .tops     (outputs[27]),
      .topr     (outputs[26]),
      .bots     (outputs[25]),
      .botr     (outputs[24]),
      .shs      (outputs[23]),
      .shr      (outputs[22]),
      .st0      (outputs[21]),
      .st1      (outputs[20]),
      .st2      (outputs[19]),
      .stor     (outputs[18]),
      .stpm     (outputs[17]),
      .range_q  (outputs[16]),
      .chen     (outputs[15]),
      .meas     (outputs[14]),
      .tap      (outputs[13:7]),
      .comp_clk (outputs[6]),
      .q        (outputs[5:3]),
      .spm1     (outputs[2]),
      .spm0     (outputs[1]),
      .spi      (outputs[0])
  );

endmodule
