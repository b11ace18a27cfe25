# Runt enable case in OpenSTA

# check the caller's settings
if {![info exists runt_lib]} {
  error "runt_enable.tcl: set runt_lib before sourcing this file"
}
set cases [file dirname [file normalize [info script]]]

# read the library, the design and its constraints
read_liberty $runt_lib
read_verilog [file join $cases runt_enable_top.v]
link_design runt_enable_top
read_sdc [file join $cases runt_enable.sdc]

# list the checks of RDEN against STROBE
with_output_to_variable report {
  report_edges -from [get_pins u_cap/STROBE] -to [get_pins u_cap/RDEN]
}
puts "runt_enable: edges"
puts -nonewline $report

# report the hold check of RDEN
with_output_to_variable report {
  report_checks -path_delay min -to [get_pins u_cap/RDEN] -format full_clock_expanded -digits 6
}
puts "runt_enable: hold"
puts -nonewline $report

# report the STROBE width check
with_output_to_variable report {
  report_check_types -min_pulse_width -verbose -digits 6
}
puts "runt_enable: width"
puts -nonewline $report
puts "runt_enable: end"
