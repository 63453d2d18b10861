current_design bunstim_seq

# CLOCK
create_clock -name clk -period 500 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator decides within 100 ns of the strobe, which rises on the falling edge.
set_input_delay 100 -clock clk -clock_fall [get_ports comp]

# The bench drives the other inputs; a fifth of the period covers their pads and wiring.
set_input_delay 100 -clock clk [get_ports {rst_n en code[*] range_sel}]

# OUTPUTS
# Every output drives a kit buffer and then a level shifter or switch gate, which is
# given a fifth of the period.
set_output_delay 100 -clock clk [all_outputs]
