# OpenSTA's SDF and the slew of every cell input
#
# The caller sets odcw_libs, odcw_verilog, odcw_top, odcw_sdc ("" for none) and odcw_sdf, then
# sources this file under `sta -no_init -exit`. Each leaf input pin is printed on one line:
#   odcw-slew <instance> <cell> <pin> <max rise> <min rise> <max fall> <min fall> <source>
# with slews in ns and tabs between the fields.

# read and link
foreach lib $odcw_libs {
  read_liberty $lib
}
read_verilog $odcw_verilog
link_design $odcw_top
if {$odcw_sdc ne ""} {
  read_sdc $odcw_sdc
}

write_sdf -digits 4 $odcw_sdf

# report the slew each check uses
# An ideal clock reaches a pin with no graph slew (0), while its checks take the slew of
# set_clock_transition, so the clock's own slew is printed there.
proc odcw_ns {seconds} {
  return [format %.6f [sta::time_sta_ui $seconds]]
}

foreach inst [get_cells -hierarchical *] {
  if {[get_property $inst is_hierarchical]} {
    continue
  }
  set cell [get_property $inst ref_name]
  foreach pin [get_pins -of_objects $inst -filter "direction==input"] {
    set port [get_property $pin lib_pin_name]
    if {[sta::is_ideal_clock $pin]} {
      foreach clock [get_property $pin clocks] {
        set slews {}
        foreach rf {rise fall} {
          foreach mm {max min} {
            lappend slews [odcw_ns [$clock slew $rf $mm]]
          }
        }
        puts "odcw-slew\t[get_full_name $inst]\t$cell\t$port\t[join $slews \t]\tclock [get_name $clock]"
      }
    } else {
      set slews {}
      foreach rf {rise fall} {
        foreach mm {max min} {
          lappend slews [format %.6f [get_property $pin slew_${mm}_${rf}]]
        }
      }
      puts "odcw-slew\t[get_full_name $inst]\t$cell\t$port\t[join $slews \t]\tgraph"
    }
  }
}
puts "odcw-done"
