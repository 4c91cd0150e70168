# One case's top.v and one of its SPEF files with our Liberty: every reader quiet, and the load of each driver.
# With WISKET_CALCULATOR set, that calculator times the case as well, and the pi and Elmore delays that
# OpenSTA holds for each driver on each edge at min and max are printed.
source [file join [file dirname [info script]] quiet.tcl]
source [file join [file dirname [info script]] pi_elmore.tcl]

quietly liberty {read_liberty $::env(WISKET_LIBERTY)}
quietly verilog {read_verilog $::env(WISKET_CASE)/top.v}
quietly link {link_design top}
quietly sdc {read_sdc $::env(WISKET_CASE)/top.sdc}
set calculator [expr {[info exists ::env(WISKET_CALCULATOR)] ? $::env(WISKET_CALCULATOR) : ""}]
if {$calculator ne ""} {
  calculator $calculator
}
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

if {$calculator ne ""} {
  quietly timing {report_checks -path_delay min_max -format end}
  foreach name {victim aggressor} {
    pi_elmore $name
  }
}
