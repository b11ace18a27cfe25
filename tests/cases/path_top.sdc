# Timed path constraints of path_top

# clock the flops on clk and the pulse latch on clkp, both ideal and rising at 0 ns
create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]
create_clock -name clkp -period 10 -waveform {0 5} [get_ports clkp]

# set slews between the delay table index points
set_clock_transition 0.1 [get_clocks {clk clkp}]
set_input_transition 0.2 [get_ports {d sb rb}]

# Give each input its own delay, so that an arrival taken from the wrong input shows.
set_input_delay 0.5 -clock clk [get_ports d]
set_input_delay 0.4 -clock clk [get_ports sb]
set_input_delay 0.3 -clock clk [get_ports rb]

# load the outputs, no wire load
set_load 0.01 [get_ports {q qp}]
