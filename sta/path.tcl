# ----------------------------------------------------------------------------
# path.tcl : arrival of the timed chain in OpenSTA
# ----------------------------------------------------------------------------
# Expects lib, netlist, top, slew, load, held (port and level pairs) and from,
# to set before sourcing.

# Default groups stay off where when groups exist. Case analysis already drops
# the default once a when group is true, and this stops a held state that no
# when group covers from falling back to the default (the slowest side state).
# Note that OpenSTA 3.1.0 also turns off an arc without a when group if any
# other input of the same output has when groups, so such an arc leaves no path.
set sta_cond_default_arcs_enabled 0

read_liberty $lib
read_verilog $netlist
link_design $top

# Side inputs and boundary
foreach {port level} $held {
  set_case_analysis $level [get_ports $port]
}
set_input_transition $slew [get_ports $from]
set_load $load [get_ports $to]

# Arrivals
foreach edge {rise fall} {
  puts "edge $edge"
  report_checks -unconstrained -from [get_ports $from] -${edge}_to [get_ports $to] -digits 6
}
