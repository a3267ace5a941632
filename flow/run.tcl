#!/usr/bin/env tclsh
# hq_sequencer through the kit's stock OpenROAD flow; prints the routed slack and violations

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set design ihp-sg13g2/hq_sequencer/base

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file readable $path]} { fail "missing report $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
  fail "FLOW_HOME does not name the OpenROAD flow"
}

# run
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set status [catch {
  exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    PROJECT_ROOT=$root NUM_CORES=1 finish >& $log
} message]
if {$status} {
  puts stderr [join [lrange [split [read_text $log] \n] end-30 end] \n]
  fail "the flow stopped, see $log"
}

# the flow's own metrics: worst slack over both corners after extraction, and the router's last count
source [file join $root flow metrics.tcl]
set logs [file join $work logs $design]
set corners [flow_corners [read_text [file join $logs 6_report.log]]]
foreach corner {slow fast} {
  if {$corner ni $corners} { fail "the final timing read the corners {$corners}, not $corner" }
}
set finish [read_text [file join $logs 6_report.json]]
set route [read_text [file join $logs 5_2_route.json]]
if {[catch {
  set setup [flow_metric $finish finish__timing__setup__ws]
  set hold [flow_metric $finish finish__timing__hold__ws]
  set violations [flow_metric $route detailedroute__route__drc_errors]
} message]} {
  fail $message
}

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = $violations"
