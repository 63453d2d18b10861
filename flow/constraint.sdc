current_design bunstim_seq

# CLOCK
create_clock -name clk -period 500 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator is strobed on the falling edge and is given 100 ns to decide.
set_input_delay 100 -clock clk -clock_fall [get_ports comp]

# The other inputs come from the bench and are given a fifth of the period for pads and wiring.
set_input_delay 100 -clock clk [get_ports {rst_n en code[*] range_sel imm}]

# OUTPUTS
# Every output passes a kit buffer before a level shifter or switch gate, and that path is
# given a fifth of the period.
set_output_delay 100 -clock clk [all_outputs]
