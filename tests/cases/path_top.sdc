# Timed path constraints of path_top

# clock the flops, the pulse latch and the strobe latches on their own ports, ideal and rising at 0 ns
create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]
create_clock -name clkp -period 10 -waveform {0 5} [get_ports clkp]
create_clock -name strobe -period 40 -waveform {0 20} [get_ports strobe]

# set slews between the delay table index points
set_clock_transition 0.1 [get_clocks {clk clkp strobe}]
set_input_transition 0.2 [get_ports {d sb rb ds}]

# Give each input its own delay, so that an arrival taken from the wrong input shows.
set_input_delay 0.5 -clock clk [get_ports d]
set_input_delay 0.4 -clock clk [get_ports sb]
set_input_delay 0.3 -clock clk [get_ports rb]

# Launch ds from the strobe fall, so that it arrives while sr and sp are closed. OpenSTA then
# times no D->Q path from ds through them.
set_input_delay 0.6 -clock strobe -clock_fall [get_ports ds]

# load the outputs, no wire load
set_load 0.01 [get_ports {q qp qs qsp}]
