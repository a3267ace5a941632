#!/usr/bin/env tclsh
# the routed sequencer's energies at the typ, slow and fast Liberty corners, from the activity of
# the sequencer testbench's first start on the routed netlist; writes model/sequencer_energy.csv

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build energy]
source [file join $root flow sequencer_energy.tcl]

proc fail {message} {
  puts stderr "sequencer-energy: $message"
  exit 1
}

proc read_text {path} {
  if {![file readable $path]} { fail "missing $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

set started [clock seconds]
foreach name {PDK_ROOT FLOW_HOME} {
  if {![info exists env($name)] || ![file isdirectory $env($name)]} { fail "$name does not name a folder" }
}
foreach tool {iverilog vvp openroad} {
  if {[auto_execok $tool] eq {}} { fail "$tool is not installed" }
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
array set liberty [list \
  typ [file join $libraries sg13g2_stdcell_typ_1p20V_25C.lib] \
  slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]]

# routed netlist
if {[catch {exec tclsh [file join $root flow run.tcl] >@ stdout 2>@ stderr}]} {
  fail "the flow failed"
}
set results [file join $root build flow results ihp-sg13g2 hq_sequencer base]
file delete -force $work
file mkdir $work

# The routed netlist runs the whole sequencer testbench, which must pass, and then each window of
# its first start for the activity. The kit's cell models carry no delays, so the VCD holds the
# settled value of every net at each clock edge and no glitches.
set image [file join $work routed_tb.vvp]
set sources [list [file join $cells sg13g2_udp.v] [file join $cells sg13g2_stdcell.v] [file join $results 6_final.v] \
               [file join $root tests logic sequencer_tb.sv] [file join $root tests logic activity_dump.sv]]
if {[catch {exec iverilog -g2012 -s sequencer_tb -s activity_dump -o $image {*}$sources >& [file join $work iverilog.log]}]} {
  fail "the routed netlist did not compile, see [file join $work iverilog.log]"
}
set log [file join $work sequencer_tb.log]
catch {exec vvp -n $image > $log 2>@1}
set text [read_text $log]
if {![regexp -line {^failures = ([0-9]+)$} $text -> failures] || $failures != 0} {
  fail "the sequencer testbench fails on the routed netlist, see $log"
}
puts "sequencer testbench on the routed netlist: 0 failures"

set windows [dict create]
set vcds {}
foreach window {calibration drive idle} {
  set vcd [file join $work $window.vcd]
  set log [file join $work $window.log]
  catch {exec vvp -n $image +window=$window +vcd=$vcd > $log 2>@1}
  set pattern "^window $window start_ps (\[0-9\]+) stop_ps (\[0-9\]+) clocks (\[0-9\]+) fast_edges (\[0-9\]+)\
      cycle_edges (\[0-9\]+) slicer_edges (\[0-9\]+)$"
  if {![regexp -line $pattern [read_text $log] -> start stop clocks fast_edges cycle_edges slicer_edges]} {
    fail "the $window window did not close, see $log"
  }
  lassign [sequencer_energy::vcd_span $vcd] first last
  if {abs($first - $start * 1e-12) > 1e-15 || $last - $stop * 1e-12 > 1.5e-12 || $last < $stop * 1e-12} {
    fail "$vcd spans $first to $last s, the window [expr {$start * 1e-12}] to [expr {$stop * 1e-12}] s"
  }
  if {$stop - $start != 2000 * $clocks} {
    fail "the $window window holds $clocks clocks in [expr {$stop - $start}] ps"
  }
  set open [expr {$window eq "idle" ? 0 : $clocks}]
  if {$fast_edges != $open} {
    fail "the fast gate passed $fast_edges of $clocks clocks in the $window window"
  }
  if {$window eq "idle" && $cycle_edges != 0} {
    fail "the cycle gate passed $cycle_edges clocks after release"
  }
  dict set windows $window [dict create clocks $clocks cycle_edges $cycle_edges seconds [expr {$last - $first}]]
  lappend vcds $window $vcd
  puts [format "%-11s window: %4d clocks, %3d cycle clock edges, %2d CLK_OUT edges" $window $clocks $cycle_edges $slicer_edges]
}

# power at each corner
set rows [dict create]
foreach corner $sequencer_energy::liberty_corners {
  lassign [sequencer_energy::without_default_power [read_text $liberty($corner)]] text dropped
  set copy [file join $work $corner.lib]
  write_text $copy $text
  puts "$corner: [file tail $liberty($corner)], $dropped default internal_power groups left out"

  set log [file join $work power_$corner.log]
  set env(ENERGY_LIBERTY) $copy
  set env(ENERGY_RESULTS) $results
  set env(ENERGY_WINDOWS) $vcds
  if {[catch {exec openroad -no_init -exit [file join $root flow power.tcl] > $log 2>@1}]} {
    fail "the power analysis failed at $corner, see $log"
  }
  set power [dict create]
  set periods [dict create]
  foreach line [split [read_text $log] \n] {
    if {[regexp {^power (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> window group internal switching leakage]} {
      foreach value [list $internal $switching $leakage] {
        if {![string is double -strict $value]} { fail "unreadable power line '$line' in $log" }
      }
      dict set power $window $group [list $internal $switching $leakage]
    } elseif {[regexp {^clock (\S+) (\S+)$} $line -> name period]} {
      if {![string is double -strict $period]} { fail "unreadable clock line '$line' in $log" }
      dict set periods $name [expr {$period * 1e-9}]
    }
  }
  if {![dict exists $periods clk] || abs([dict get $periods clk] - 2e-9) > 1e-15} {
    fail "the power analysis at $corner did not read clk at 2 ns, see $log"
  }
  if {![dict exists $periods clk_out]} {
    fail "the power analysis at $corner read no clk_out, see $log"
  }
  if {[catch {sequencer_energy::derive $windows $power [dict get $periods clk_out]} energies]} {
    fail "$corner: $energies"
  }
  dict set rows $corner $energies
}

# table
set table [file join $root model sequencer_energy.csv]
sequencer_energy::write_table $table $root $rows
puts "\nwritten to model/sequencer_energy.csv"
puts [format "%-8s %10s %10s %12s %10s %10s %10s" corner idle_pj fast_pj calibration_pj cycle_pj ready_pj leakage_uw]
foreach corner $sequencer_energy::liberty_corners {
  set row [dict get $rows $corner]
  puts [format "%-8s %10.3f %10.3f %12.3f %10.3f %10.3f %10.4f" $corner \
          [expr {[dict get $row e_sequencer_idle] * 1e12}] [expr {[dict get $row e_sequencer_fast] * 1e12}] \
          [expr {[dict get $row e_sequencer_calibration] * 1e12}] [expr {[dict get $row e_sequencer_cycle] * 1e12}] \
          [expr {[dict get $row e_sequencer_ready] * 1e12}] [expr {[dict get $row p_sequencer_leakage] * 1e6}]]
}
puts [format "took %.1f min" [expr {([clock seconds] - $started) / 60.0}]]
