# STROBE incident constraints

# clock STROBE with the 114 ns read-mode pulse of the incident
# The period is long, so the low pulse is never the subject of a width check.
create_clock -name strobe_clk -period 20000 -waveform {0 114} [get_ports strobe]
create_clock -name clk -period 10 [get_ports clk]

# set slews inside odcw_dfsr_1's table index (0.01 to 1.5 ns)
set_clock_transition 0.05 [all_clocks]
set_input_transition 0.1 [get_ports {rden pgmen d ff_d rb sb}]

# constrain the mode and data inputs
set_input_delay 1 -clock strobe_clk [get_ports {rden pgmen d}]
set_input_delay 1 -clock clk [get_ports {ff_d rb sb}]
