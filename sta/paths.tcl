# The victim's paths of one case from the launching clock pin to each receiver, from a SPEF or read back from SDF
source [file join [file dirname [info script]] quiet.tcl]
source [file join [file dirname [info script]] pi_elmore.tcl]

proc victim_pin {name} {
  set pin [get_pins -quiet $name]
  if {$pin == ""} {
    fail "top.v has no pin $name"
  }
  if {[get_full_name [get_nets -of_objects $pin]] != "victim"} {
    fail "$name is not on the victim net"
  }
  return $pin
}

# OpenSTA keeps the worst path of each tag at a pin, and a tag is mostly a clock edge. A path lists the pins it
# came through back to the clock port, and its start_path is the path at the launching output. We take the
# one path that came through the driver's clock pin. D that arrives while a latch is open gets a tag of its
# own and can be the worst arrival at the receiver, which get_property would then report.
proc pin_names {path} {
  set names {}
  foreach pin [$path pins] {
    lappend names [get_full_name $pin]
  }
  return $names
}

proc clock_arrival {clock opening} {
  set vertex [lindex [sta::Pin_vertices $clock] 0]
  set iterator [$vertex path_iterator $opening max]
  set found {}
  while {[$iterator has_next]} {
    set path [$iterator next]
    if {[llength [pin_names $path]] > 1} {
      lappend found [$path arrival]
    }
  }
  $iterator finish
  if {[llength $found] != 1} {
    fail "[get_full_name $clock] has [llength $found] clock paths of its $opening"
  }
  return [lindex $found 0]
}

proc launched {receiver edge driver clock} {
  set vertex [lindex [sta::Pin_vertices $receiver] 0]
  set iterator [$vertex path_iterator $edge max]
  set found {}
  set seen {}
  while {[$iterator has_next]} {
    set path [$iterator next]
    set names [pin_names $path]
    if {[llength $names] < 3} {
      continue
    }
    lappend seen "through [lindex $names 1] from [lindex $names 2]"
    set start [$path start_path]
    if {[lindex $names 1] == [get_full_name $driver] && [lindex $names 2] == [get_full_name $clock]
        && [get_full_name [$start pin]] == [get_full_name $driver]} {
      lappend found [list [$start arrival] [$path arrival]]
    }
  }
  $iterator finish
  if {[llength $found] != 1} {
    fail "[get_full_name $receiver] $edge has [llength $found] paths from [get_full_name $clock]\
      through [get_full_name $driver], and its paths come [join $seen {, }]"
  }
  return [lindex $found 0]
}

quietly liberty {read_liberty $::env(WISKET_LIBERTY)}
quietly verilog {read_verilog $::env(WISKET_CASE)/top.v}
quietly link {link_design top}
quietly sdc {read_sdc $::env(WISKET_CASE)/top.sdc}
# top.sdc propagates its clocks, or the launching arc would see no clock slew at all
if {![get_property [get_clocks clk] is_propagated]} {
  fail "top.sdc leaves clk ideal"
}

set driver [victim_pin $::env(WISKET_DRIVER)]
set clock [get_pins -quiet $::env(WISKET_CLOCK)]
if {$clock == ""} {
  fail "top.v has no pin $::env(WISKET_CLOCK)"
}
set receivers {}
foreach name $::env(WISKET_RECEIVERS) {
  lappend receivers [victim_pin $name]
}

if {[info exists ::env(WISKET_READ_SDF)]} {
  quietly sdf {read_sdf $::env(WISKET_READ_SDF)}
  set annotated [quietly annotated {report_annotated_delay}]
  if {![regexp -line {^\s+(\d+)\s+(\d+)\s+0\s*$} $annotated line total] || $total == 0} {
    fail "read_sdf left arcs unannotated"
  }
} else {
  calculator $::env(WISKET_CALCULATOR)
  quietly spef {read_spef $::env(WISKET_CASE)/$::env(WISKET_SPEF)}
  set annotation [quietly annotation {report_parasitic_annotation -report_unannotated}]
  if {[regexp -line "^ [get_full_name $driver]\$" $annotation]} {
    fail "[get_full_name $driver] has no parasitics"
  }
  if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
    fail "a load pin of a net has no resistor path to its driver"
  }
}

# OpenSTA 3.1.0 crashes on an arrival asked before find_timing
quietly timing {sta::find_timing 1}
if {![info exists ::env(WISKET_READ_SDF)] && $::env(WISKET_CALCULATOR) == "dmp_ceff_elmore"} {
  foreach net {victim aggressor} {
    pi_elmore $net
  }
}

set at_clock [clock_arrival $clock $::env(WISKET_OPENING)]
foreach receiver $receivers {
  set vertex [lindex [sta::Pin_vertices $receiver] 0]
  foreach edge {rise fall} {
    lassign [launched $receiver $edge $driver $clock] at_driver arrival
    puts [format "wisket path %s %s clock %.9e driver %.9e arrival %.9e slew %.9e" [get_full_name $receiver] \
      $edge $at_clock $at_driver $arrival [sta::Vertex_slew $vertex $edge max]]
  }
}

if {[info exists ::env(WISKET_WRITE_SDF)]} {
  quietly write {write_sdf -digits 6 -no_timestamp -no_version $::env(WISKET_WRITE_SDF)}
}
