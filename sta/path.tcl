# ----------------------------------------------------------------------------
# path.tcl : arrival of the timed chain in OpenSTA
# ----------------------------------------------------------------------------
# Expects lib, netlist, top, slew, load, held and from, to set before sourcing.

read_liberty $lib
read_verilog $netlist
link_design $top

# Side inputs and boundary
foreach port $held {
  set_case_analysis 1 [get_ports $port]
}
set_input_transition $slew [get_ports $from]
set_load $load [get_ports $to]

# Arrivals
foreach edge {rise fall} {
  puts "edge $edge"
  report_checks -unconstrained -from [get_ports $from] -${edge}_to [get_ports $to] -digits 6
}
