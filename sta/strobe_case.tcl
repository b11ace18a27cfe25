# STROBE incident case in OpenSTA

# check the caller's settings
foreach name {strobe_libs strobe_out strobe_case_analysis strobe_sdf_in} {
  if {![info exists $name]} {
    error "strobe_case.tcl: set $name before sourcing this file"
  }
}
set cases [file normalize [file join [file dirname [info script]] .. tests cases]]
set strobe_pins {u_pin/STROBE u_arc/STROBE u_setup/STROBE}

# read the libraries, the design and its constraints
foreach lib $strobe_libs {
  read_liberty $lib
}
read_verilog [file join $cases strobe_top.v]
link_design strobe_top
read_sdc [file join $cases strobe_top.sdc]

# annotate the checks from an SDF
if {$strobe_sdf_in ne ""} {
  read_sdf $strobe_sdf_in
  puts "strobe_case: read_sdf $strobe_sdf_in"
} else {
  puts "strobe_case: read_sdf none"
}

# set read mode on the mode pins
if {$strobe_case_analysis} {
  set_case_analysis 1 [get_ports rden]
  set_case_analysis 0 [get_ports pgmen]
  puts "strobe_case: case analysis rden 1 pgmen 0"
} else {
  puts "strobe_case: case analysis none"
}

# check clocks, input delays and loops
# Output delays and unconstrained endpoints are not checked because neither library has a delay
# arc, so no path reaches an output port.
check_setup -verbose -no_input_delay -no_clock -multiple_clock -loops -generated_clocks

# report the width checks on net strobe
with_output_to_variable report {
  report_check_types -min_pulse_width -net strobe -max_count 1000 -digits 4
}
puts "strobe_case: min_pulse_width"
puts -nonewline $report
puts "strobe_case: pins"
foreach pin $strobe_pins {
  set found 0
  foreach line [split $report "\n"] {
    if {[string first "$pin " $line] == 0} {
      set found 1
    }
  }
  puts "strobe_case: [expr {$found ? {checked} : {no check}}] $pin"
}

# list the width arcs with and without annotation
# The limit on listed lines is raised because report_annotated_check cuts its lists silently.
puts "strobe_case: annotated"
report_annotated_check -width -report_annotated -report_unannotated -max_lines 100000

# write the SDF
set sdf [file join $strobe_out strobe_top.sdf]
write_sdf -digits 4 $sdf
puts "strobe_case: sdf $sdf"
puts "strobe_case: end"
