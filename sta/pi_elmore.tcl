# The pi and Elmore delays that dmp_ceff_elmore holds on a net's driver, on both edges at min and at max
proc pi_elmore {net} {
  set from [get_pins -of_objects [get_nets $net] -filter "direction == output"]
  if {[llength $from] != 1} {
    fail "net $net has [llength $from] drivers"
  }
  set loads [get_pins -of_objects [get_nets $net] -filter "direction == input"]
  # an edge or bound with no pi of its own times the driver into its pins alone, with no wire delay
  foreach edge {rise fall} {
    foreach bound {min max} {
      set pi [sta::find_pi_elmore $from $edge $bound]
      if {[llength $pi] != 3} {
        fail "net $net holds no pi for the $edge edge at $bound"
      }
      puts [format "wisket pi %s %s %s c2 %.9e r1 %.9e c1 %.9e" $net $edge $bound {*}$pi]
      foreach to $loads {
        # find_elmore gives 0 where it has none
        set delay [sta::find_elmore $from $to $edge $bound]
        if {!($delay > 0)} {
          fail "net $net holds no Elmore delay to [get_full_name $to] for the $edge edge at $bound"
        }
        puts [format "wisket elmore %s %s %s %s %.9e" $net $edge $bound [get_full_name $to] $delay]
      }
    }
  }
}
