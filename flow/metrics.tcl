# readers of the OpenROAD flow's own metrics and logs

# one number from a metrics file in JSON, by its key; an error when absent or not a number
proc flow_metric {text key} {
  set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
  if {![regexp "\"[string map {: \\:} $key]\":\\s*($number)\\s*\[,\}\]" $text -> value]} {
    error "no number under $key"
  }
  return $value
}

# the corners whose Liberty a flow log read, in the order read
proc flow_corners {text} {
  set corners {}
  foreach {line corner} [regexp -all -inline -line {^read_liberty -corner (\S+) } $text] {
    if {$corner ni $corners} { lappend corners $corner }
  }
  return $corners
}
