# Off-grid slews of odcw's SDF lookup tests: CLK rise 0.4 and fall 0.05 ns, RESET_B rise 0.1 ns
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition -rise 0.4 [get_clocks clk]
set_clock_transition -fall 0.05 [get_clocks clk]
set_input_transition -rise 0.1 [get_ports {en reset_b}]
set_input_transition -fall 0.2 [get_ports {en reset_b}]
set_input_delay 1 -clock clk [get_ports {en reset_b}]
