# Timed path of path_top in OpenSTA

# check the caller's settings
if {![info exists timed_path_lib]} {
  error "timed_path.tcl: set timed_path_lib before sourcing this file"
}
set cases [file normalize [file join [file dirname [info script]] .. tests cases]]
if {![info exists timed_path_verilog]} {
  set timed_path_verilog [file join $cases path_top.v]
}
if {![info exists timed_path_sdc]} {
  set timed_path_sdc [file join $cases path_top.sdc]
}

# Enable timing through the preset and clear arcs, because OpenSTA leaves SET_B->Q and RESET_B->Q
# out of every arrival by default.
set sta_preset_clear_arcs_enabled 1

# read the library, the design and its constraints
read_liberty $timed_path_lib
read_verilog $timed_path_verilog
link_design path_top
read_sdc $timed_path_sdc
puts "timed_path: library $timed_path_lib"
puts "timed_path: verilog $timed_path_verilog"
puts "timed_path: sdc $timed_path_sdc"

proc ns {seconds} {
  return [format "%.6f" [expr {$seconds * 1e9}]]
}

proc top_pin {name} {
  set pin [[sta::top_instance] find_pin $name]
  if {$pin eq "NULL"} {
    error "timed_path.tcl: no top-level pin $name"
  }
  return $pin
}

proc vertex_of {pin} {
  return [lindex [$pin vertices] 0]
}

# report the clocks
foreach clock [all_clocks] {
  lassign [$clock waveform] rise fall
  set kind [expr {[get_property $clock is_propagated] ? "propagated" : "ideal"}]
  puts "timed_path: clock [get_name $clock] [ns [$clock period]] [ns $rise] [ns $fall]\
        [ns [$clock slew rise max]] [ns [$clock slew fall max]] $kind"
}

# report the slew and input delay of each data input as OpenSTA holds them
# Search the arrivals first, because the vertex queries below do not start a search.
sta::find_timing 1
foreach port [all_inputs -no_clocks] {
  set name [get_full_name $port]
  set vertex [vertex_of [top_pin $name]]
  set delays {}
  foreach rf {rise fall} {
    set path [sta::vertex_worst_arrival_path_rf $vertex $rf max]
    if {$path eq "NULL"} {
      error "timed_path.tcl: input $name has no $rf arrival (no set_input_delay?)"
    }
    lappend delays [ns [$path arrival]]
  }
  puts "timed_path: input $name [ns [$vertex slew rise max]] [ns [$vertex slew fall max]] [join $delays { }]"
}

# report the pin and wire load of each output in pF
foreach port [all_outputs] {
  set pin_load [expr {[sta::port_ext_pin_cap $port max] * 1e12}]
  set wire_load [expr {[sta::port_ext_wire_cap $port max] * 1e12}]
  puts [format "timed_path: load %s %.6f %.6f" [get_full_name $port] $pin_load $wire_load]
}

# Name each arrival by the cell input it came through. This is the last instance input pin of the path
# before the pin, or, where the path has none, the name of the register clock pin it starts at (CLK,
# STROBE) and `input` from a port.
proc path_name {end pin start start_kind} {
  set through ""
  foreach point [get_property $end points] {
    set at [get_property $point pin]
    if {$at eq $pin} {
      break
    }
    if {![get_property $at is_port] && [get_property $at direction] eq "input"} {
      set through [get_property $at lib_pin_name]
    }
  }
  if {$through ne ""} {
    return $through
  }
  if {$start_kind eq "clock"} {
    return [get_property $start lib_pin_name]
  }
  return "input"
}

proc arrival_at {end pin} {
  foreach point [get_property $end points] {
    if {[get_property $point pin] eq $pin} {
      return [$point arrival]
    }
  }
  error "timed_path.tcl: a path through [get_full_name $pin] does not hold that pin"
}

# report every arrival at D and Q from each start point
set starts {}
foreach start [all_registers -clock_pins] {
  lappend starts [list $start clock]
}
foreach start [all_inputs -no_clocks] {
  lappend starts [list $start port]
}
set instances {}
foreach cell [get_cells *] {
  lappend instances [get_full_name $cell]
}
foreach instance [lsort $instances] {
  foreach port {D Q} {
    set pin [get_pins $instance/$port]
    foreach rf {rise fall} {
      set found 0
      foreach item $starts {
        lassign $item start start_kind
        set ends [find_timing_paths -unconstrained -path_delay max -from $start -${rf}_through $pin \
                    -group_path_count 1000 -endpoint_path_count 1000]
        set arrivals {}
        foreach end $ends {
          lappend arrivals [list [path_name $end $pin $start $start_kind] [ns [arrival_at $end $pin]]]
        }

        # Paths to several endpoints share the arrival at the pin, so only one line is printed.
        foreach entry [lsort -unique $arrivals] {
          lassign $entry name value
          puts "timed_path: arrival $instance/$port $rf $name [get_full_name $start] $value"
          incr found
        }
      }
      if {$found == 0} {
        puts "timed_path: none $instance/$port $rf"
      }
    }
  }
}
puts "timed_path: end"
