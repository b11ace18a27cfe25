# Timing constraints of plat_chain

# clock both latches on clk, ideal, rising at 0 ns
create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]

# set slews between the delay table index points
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.2 [get_ports d]

# time the input against clk
set_input_delay 0.5 -clock clk [get_ports d]

# load the output, no wire load
set_load 0.01 [get_ports q]
