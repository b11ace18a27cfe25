# Back-to-back odcw_plat_1 in OpenSTA

# check the caller's settings
if {![info exists plat_chain_lib]} {
  error "plat_chain.tcl: set plat_chain_lib before sourcing this file"
}
set cases [file normalize [file join [file dirname [info script]] .. tests cases]]
if {![info exists plat_chain_verilog]} {
  set plat_chain_verilog [file join $cases plat_chain.v]
}
if {![info exists plat_chain_sdc]} {
  set plat_chain_sdc [file join $cases plat_chain.sdc]
}

# read the library, the design and its constraints
read_liberty $plat_chain_lib
if {[llength [get_lib_cells -quiet */odcw_plat_1]] != 1} {
  error "plat_chain.tcl: $plat_chain_lib holds no odcw_plat_1"
}
read_verilog $plat_chain_verilog
link_design plat_chain
read_sdc $plat_chain_sdc
puts "plat_chain: library $plat_chain_lib"
puts "plat_chain: verilog $plat_chain_verilog"
puts "plat_chain: sdc $plat_chain_sdc"

proc ns {seconds} {
  return [format "%.6f" [expr {$seconds * 1e9}]]
}

# report the clock
foreach clock [all_clocks] {
  set kind [expr {[get_property $clock is_propagated] ? "propagated" : "ideal"}]
  puts "plat_chain: clock [get_name $clock] [ns [$clock period]] [ns [$clock slew rise max]]\
        [ns [$clock slew fall max]] $kind"
}

proc arrival_at {end name} {
  foreach point [get_property $end points] {
    if {[get_full_name [get_property $point pin]] eq $name} {
      return [$point arrival]
    }
  }
  error "plat_chain.tcl: the path to [get_full_name [$end pin]] does not hold $name"
}

# report the hold and setup path from plat1 to plat2 for each edge of plat2/D
foreach {check min_max} {hold min setup max} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -path_delay $min_max -from [get_pins plat1/CLK] -${edge}_to [get_pins plat2/D] \
                -group_path_count 1 -endpoint_path_count 1]

    # A library without this D check leaves the path unconstrained, and none is found; the caller
    # checks the library for the missing table.
    if {[llength $ends] == 0} {
      puts "plat_chain: ${check}_${edge}_none"
      continue
    }
    if {[llength $ends] != 1} {
      error "plat_chain.tcl: [llength $ends] $check paths from plat1/CLK to plat2/D $edge, one expected"
    }
    set end [lindex $ends 0]
    set found [expr {[$end end_transition] eq "^" ? "rise" : "fall"}]
    if {[$end check_role] ne $check || $found ne $edge} {
      error "plat_chain.tcl: the $min_max path to plat2/D $edge ends in a [$end check_role] check of D $found"
    }
    puts "plat_chain: ${check}_${edge}_slack [ns [$end slack]]"
    puts "plat_chain: ${check}_${edge}_requirement [ns [$end margin]]"
    puts "plat_chain: ${check}_${edge}_clk_to_q [ns [arrival_at $end plat1/Q]]"
    puts "plat_chain: ${check}_${edge}_arrival [ns [$end data_arrival_time]]"
  }
}
puts "plat_chain: end"
