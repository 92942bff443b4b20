# Expects liberty, dump, work and plan from a prelude named by POPLIN_STA_PRELUDE.
source $env(POPLIN_STA_PRELUDE)

# PROBE LIBRARY
# A probe buffer drives each pin so the pin's rise and fall capacitance show
# in its delay, which is one picosecond per femtofarad of load. OpenSTA has no
# Tcl access to a port's rise and fall capacitance on their own.
set probe_lib [file join $work poplin_probe.lib]
set probe_verilog [file join $work poplin_top.v]
set stream [open $probe_lib w]
puts $stream {library (poplin_probe) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (probe_load) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0, 1000");
  }
  cell (PROBE) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (probe_load) {
          values ("0, 1000");
        }
        cell_fall (probe_load) {
          values ("0, 1000");
        }
        rise_transition (probe_load) {
          values ("1, 1");
        }
        fall_transition (probe_load) {
          values ("1, 1");
        }
      }
    }
  }
}}
close $stream
set stream [open $probe_verilog w]
puts $stream "module poplin_top ();\nendmodule"
close $stream

# READ
# The library under test is read first, so command units are its own.
read_liberty $liberty
set libraries [get_libs *]
if {[llength $libraries] != 1} {
  error "expected one library from $liberty, found [llength $libraries]"
}
set library [lindex $libraries 0]
set cells [get_lib_cells [get_name $library]/*]
read_liberty $probe_lib
read_verilog $probe_verilog
link_design poplin_top
set top [sta::top_instance]
set top_cell [$top cell]
set scene [sta::cmd_scene]
set probe_cell [get_lib_cells poplin_probe/PROBE]

# DUMP
set out [open $dump w]
set row_count 0
proc row {args} {
  global out row_count
  puts $out [join $args "\t"]
  incr row_count
}
proc number {value} {
  return [format %.10g $value]
}
proc time_text {seconds} {
  return [number [sta::time_sta_ui $seconds]]
}
proc cap_text {farads} {
  return [number [sta::capacitance_sta_ui $farads]]
}

# NETLIST HELPERS
set net_count 0
proc new_net {} {
  global top net_count
  return [sta::make_net_cmd n[incr net_count] $top]
}
proc top_port {name direction} {
  global top top_cell
  sta::make_port_pin_cmd $name $direction
  set net [new_net]
  sta::connect_pin_cmd $top [$top_cell find_port $name] $net
  return $net
}
proc connect {instance cell port net} {
  sta::connect_pin_cmd $instance [[$cell cell] find_port [$port name]] $net
}

# A bus or bundle name stands for its member bits.
proc bits {cell name} {
  set port [$cell find_liberty_port $name]
  if {$port == "NULL"} {
    return {}
  }
  if {![$port has_members]} {
    return [list $port]
  }
  set members {}
  set iterator [$port member_iterator]
  while {[$iterator has_next]} {
    lappend members [$iterator next]
  }
  $iterator finish
  return $members
}

proc ports {cell} {
  set found {}
  set iterator [$cell liberty_port_iterator]
  while {[$iterator has_next]} {
    lappend found {*}[bits $cell [[$iterator next] name]]
  }
  $iterator finish
  return $found
}

# Edges between pins of one instance
proc edges {from_pin to_pins} {
  set found {}
  foreach vertex [$from_pin vertices] {
    set iterator [$vertex out_edge_iterator]
    while {[$iterator has_next]} {
      set edge [$iterator next]
      if {[$edge role] != "wire" && [lsearch -exact $to_pins [[[$edge to] pin] port_name]] >= 0} {
        lappend found $edge
      }
    }
    $iterator finish
  }
  return $found
}

# One input port for each transition in the plan, one output port for each load.
set slew_nets [dict create]
proc slew_net {value} {
  global slew_nets
  if {![dict exists $slew_nets $value]} {
    set name "slew[dict size $slew_nets]"
    dict set slew_nets $value [top_port $name input]
    set_input_transition $value [get_ports $name]
  }
  return [dict get $slew_nets $value]
}
set load_count 0
proc load_net {value} {
  global load_count
  set name "load[incr load_count]"
  set net [top_port $name output]
  set_load $value [get_ports $name]
  return $net
}

# PIN CAPACITANCE INSTANCES
# Output pins have no probe: a second driver on their net would make a
# multi-driver net, so they show only OpenSTA's range over rise and fall.
set probe_in [top_port probe_in input]
set probe_count 0
set probed {}
foreach cell $cells {
  set instance [sta::make_instance_cmd c[llength $probed] $cell $top]
  set pins {}
  foreach port [ports $cell] {
    if {[$port is_pwr_gnd] || [sta::liberty_port_direction $port] ni {input inout}} {
      continue
    }
    set probe [sta::make_instance_cmd p[incr probe_count] $probe_cell $top]
    set net [new_net]
    connect $probe $probe_cell [$probe_cell find_liberty_port A] $probe_in
    connect $probe $probe_cell [$probe_cell find_liberty_port Y] $net
    connect $instance $cell $port $net
    lappend pins [$port name] $probe
  }
  lappend probed $cell $pins
}

# ARC INSTANCES
# Each plan entry sets transitions on some pins and loads on others, and names
# the pin pairs whose arcs are read at that setting.
set arc_instances {}
foreach {cell_name entries} $plan {
  set cell [$library find_liberty_cell $cell_name]
  if {$cell == "NULL"} {
    row missing $cell_name
    continue
  }
  set index 0
  foreach entry $entries {
    lassign $entry slews loads pairs
    set instance [sta::make_instance_cmd a[llength $arc_instances] $cell $top]
    set setting [dict create]
    foreach {name value} $slews {
      set found [bits $cell $name]
      if {$found == {}} {
        row unset $cell_name $index $name slew
      }
      foreach port $found {
        if {[sta::liberty_port_direction $port] ni {input inout}
            || [dict exists $setting [$port name]]} {
          row unset $cell_name $index [$port name] slew
          continue
        }
        connect $instance $cell $port [slew_net $value]
        dict set setting [$port name] $value
      }
    }
    foreach {name value} $loads {
      set found [bits $cell $name]
      if {$found == {}} {
        row unset $cell_name $index $name load
      }
      foreach port $found {
        if {[sta::liberty_port_direction $port] ni {output inout tristate}
            || [dict exists $setting [$port name]]} {
          row unset $cell_name $index [$port name] load
          continue
        }
        connect $instance $cell $port [load_net $value]
        dict set setting [$port name] $value
      }
    }
    lappend arc_instances $cell_name $index $instance $setting $pairs
    incr index
  }
}

sta::find_delays

# LIBRARY
row library [get_name $library] [sta::unit_scale_suffix time] [sta::unit_scale_suffix capacitance]
foreach cell $cells {
  set cell_name [$cell name]
  row cell $cell_name [get_property $cell area]
  foreach port [ports $cell] {
    row port $cell_name [$port name] [sta::liberty_port_direction $port] [$port function] \
      [$port tristate_enable] [cap_text [$port capacitance $scene min]] \
      [cap_text [$port capacitance $scene max]]
  }
  foreach arc_set [$cell timing_arc_sets] {
    row arcset $cell_name [[$arc_set from] name] [[$arc_set to] name] [$arc_set role] \
      [$arc_set when] [llength [$arc_set timing_arcs]]
  }
}

# PIN CAPACITANCES
# The probe's delay in picoseconds is its load in femtofarads.
set rise_fall {^ rise v fall}
foreach {cell pins} $probed {
  foreach {name probe} $pins {
    foreach edge [edges [$probe find_pin A] Y] {
      foreach arc [$edge timing_arcs] {
        foreach min_max {min max} {
          set farads [expr {[$edge arc_delay $arc $scene $min_max] / 1000.0}]
          row pincap [$cell name] $name [dict get $rise_fall [$arc to_edge]] $min_max [cap_text $farads]
        }
      }
    }
  }
}

# ARC DELAYS
# Hold and removal margins are read from the min analysis, all others from max.
foreach {cell_name index instance setting pairs} $arc_instances {
  set cell [$instance liberty_cell]
  set targets [dict create]
  foreach pair $pairs {
    lassign $pair from to
    foreach from_port [bits $cell $from] {
      foreach to_port [bits $cell $to] {
        dict lappend targets [$from_port name] [$to_port name]
      }
    }
  }
  dict for {from to_names} $targets {
    set x [expr {[dict exists $setting $from] ? [dict get $setting $from] : "-"}]
    foreach edge [edges [$instance find_pin $from] $to_names] {
      set to [[[$edge to] pin] port_name]
      set y [expr {[dict exists $setting $to] ? [dict get $setting $to] : "-"}]
      set role [$edge role]
      set min_max [expr {[regexp {hold|removal} $role] ? "min" : "max"}]
      foreach arc [$edge timing_arcs] {
        row delay $cell_name $from $to $role [$edge cond] [$arc from_edge] [$arc to_edge] $x $y \
          [time_text [$edge arc_delay $arc $scene $min_max]]
      }
    }
  }

  # Output slews are the extremes over the arcs into each loaded pin.
  dict for {name value} $setting {
    set pin [$instance find_pin $name]
    if {[sta::pin_direction $pin] ni {output inout tristate}} {
      continue
    }
    foreach vertex [$pin vertices] {
      foreach rf {rise fall} {
        foreach min_max {min max} {
          row slew $cell_name $index $name $value $rf $min_max [time_text [$vertex slew $rf $min_max]]
        }
      }
    }
  }
}

row end [expr {$row_count + 1}]
close $out
