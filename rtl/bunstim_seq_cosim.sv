// Sequencer behind one input and two output vectors, for the Verilator co-simulation.
`timescale 1ns / 1ps

// The co-simulation shim reorders separate ports, so the pins travel as vectors whose most
// significant bit is the sequencer's first port.
module bunstim_seq_cosim (
    input  logic [8:0]  inputs,   // clk rst_n en code[2:0] range_sel comp imm
    output logic [28:0] outputs,        // tops .. meas, tap[7:1], comp_clk, q[2:0], spm1 spm0 spi, bias_en
    output logic [4:0]  probe_outputs   // prb, imcode[2:0], imerr
);

  // The shim reads output bit i as (1 << i) in an int, so a vector over 32 bits repeats its
  // low bits in its top ones. The probe's lines therefore travel in a second vector. The
  // generated model lists that vector ahead of the first, so the XSPICE output list starts
  // with it. A comment line must not begin with the tool's name, which it reads as a pragma.

  bunstim_seq sequencer (
      .clk      (inputs[8]),
      .rst_n    (inputs[7]),
      .en       (inputs[6]),
      .code     (inputs[5:3]),
      .range_sel(inputs[2]),
      .comp     (inputs[1]),
      .imm      (inputs[0]),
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
      .prb      (probe_outputs[4]),
      .imcode   (probe_outputs[3:1]),
      .imerr    (probe_outputs[0])
  );

endmodule
