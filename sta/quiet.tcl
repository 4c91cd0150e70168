# The failure and the quiet reader that every script of sta/ runs its steps through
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
  if {[regexp -line {DMP failed} $log]} {
    fail "$step: the dmp_ceff calculator failed"
  }
  return $log
}

# a calculator that gives up on a net says so only with this debug switch on
proc calculator {name} {
  quietly calculator "set_delay_calculator $name"
  sta::set_debug dcalc_error 1
}
