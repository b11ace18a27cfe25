# Runt enable constraints

# clock STROBE with a 20 ns high pulse
# The period is long, so the low pulse is never the tightest width check.
create_clock -name strobe_clk -period 1000 -waveform {0 20} [get_ports strobe]

# set 10 ps slews, the first index point of the tables
set_clock_transition 0.01 [all_clocks]
set_input_transition 0.01 [get_ports {strobe d rden pgmen}]

# drop RDEN 50 ps after STROBE rises
set_input_delay 0.05 -clock strobe_clk [get_ports rden]

# hold PGMEN low
set_case_analysis 0 [get_ports pgmen]
