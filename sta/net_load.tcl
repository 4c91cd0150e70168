# One case's top.v and one of its SPEF files with our Liberty: every reader quiet, and the load of each driver
proc fail {message} {
  puts "wisket failed: $message"
  exit 2
}

# the readers print warnings rather than stop, so each is caught and any warning fails the run
proc quietly {step script} {
  sta::redirect_string_begin
  set code [catch {uplevel 1 $script} message]
  set log [sta::redirect_string_end]
  puts -nonewline $log
  if {$code} {
    fail "$step: $message"
  }
  if {[regexp -line {^(Warning|Error)} $log]} {
    fail "$step printed a warning"
  }
  return $log
}

quietly liberty {read_liberty $::env(WISKET_LIBERTY)}
quietly verilog {read_verilog $::env(WISKET_CASE)/top.v}
quietly link {link_design top}
quietly sdc {read_sdc $::env(WISKET_CASE)/top.sdc}
quietly spef {read_spef $::env(WISKET_CASE)/$::env(WISKET_SPEF)}

# unconnected outputs and the top's inputs always stand as unannotated drivers
set annotation [quietly annotation {report_parasitic_annotation -report_unannotated}]
foreach driver $::env(WISKET_DRIVERS) {
  if {[regexp -line "^ $driver\$" $annotation]} {
    fail "$driver has no parasitics"
  }
}
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  fail "a load pin of a net has no resistor path to its driver"
}

set scene [sta::cmd_scene]
foreach name {victim aggressor} {
  set net [get_nets $name]
  puts [format "wisket load %s total %.9e pin %.9e wire %.9e" $name \
    [sta::Net_capacitance $net $scene max] \
    [sta::Net_pin_capacitance $net $scene max] \
    [sta::Net_wire_capacitance $net $scene max]]
}
