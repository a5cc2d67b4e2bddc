# Supplies are connected first, because global_connect skips dont_touch instances later on.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Nothing of the netlist may be removed, resized or buffered (MDelay is a buffer to the resizer).
set_dont_touch [get_cells *]
foreach net [get_nets *] {
  if { [get_full_name $net] ni {VDD VSS} } {
    set_dont_touch $net
  }
}
