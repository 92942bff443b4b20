# Expects libs, verilog, top, input, output, slew and net_loads from the caller.
foreach lib $libs {
  read_liberty $lib
}
read_verilog $verilog
link_design $top

set_input_transition $slew [get_ports $input]
foreach {net load} $net_loads {
  if {$net == $output} {
    set_load $load [get_ports $output]
  } else {
    set_load $load [get_nets $net]
  }
}

# ARRIVALS
foreach edge {rise fall} {
  set ends [find_timing_paths -${edge}_from [get_ports $input] -to [get_ports $output] \
              -unconstrained -path_delay max]
  if {[llength $ends] != 1} {
    error "expected one $edge path from $input to $output, found [llength $ends]"
  }
  foreach end $ends {
    puts "poplin path $edge [$end data_arrival_time]"
  }
}
report_checks -rise_from [get_ports $input] -to [get_ports $output] -unconstrained \
  -fields {slew cap input_pins} -digits 3
