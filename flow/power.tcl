# power of the routed hq_sequencer at one Liberty corner in each activity window and clock domain,
# run inside openroad by flow/energy.tcl, which sets ENERGY_LIBERTY, ENERGY_RESULTS and
# ENERGY_WINDOWS (window names and VCD files in pairs)

proc fail {message} {
  puts "power: $message"
  exit 1
}

foreach name {ENERGY_LIBERTY ENERGY_RESULTS ENERGY_WINDOWS} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}
set results $::env(ENERGY_RESULTS)
foreach file [list $::env(ENERGY_LIBERTY) {*}[lmap path [list 6_final.odb 6_final.sdc 6_final.spef] {file join $results $path}]] {
  if {![file readable $file]} { fail "missing $file" }
}

read_liberty $::env(ENERGY_LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

set block [ord::get_db_block]

# cells with power, fillers left out
set cells {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  if {[get_lib_cells -quiet */[$master getName]] eq ""} {
    fail "no Liberty cell [$master getName] for [$inst getName]"
  }
  lappend cells $inst
}

# the net that a cell drives, none for the tree builder's dummy loads
proc output_net {inst} {
  foreach iterm [$inst getITerms] {
    if {[$iterm getIoType] eq "OUTPUT" && [$iterm getNet] ne "NULL"} { return [$iterm getNet] }
  }
  return {}
}

proc is_buffer {inst} {
  set cell [get_lib_cells */[[$inst getMaster] getName]]
  return [expr {[get_property $cell is_buffer] || [get_property $cell is_inverter]}]
}

# clock domains
# The tree ahead of the gates is 'root', each gate is a group of its own, and the registers and
# buffers after a gate take the domain of its clock. Any other clock sink stops the script.
array set gate_domain {fast_gate.gate fast cycle_gate.gate cycle}
array set domain {}

proc trace {net name} {
  global domain gate_domain
  if {$net eq {}} return
  foreach iterm [$net getITerms] {
    if {[$iterm getIoType] ne "INPUT"} continue
    set inst [$iterm getInst]
    set pin [[$iterm getMTerm] getName]
    set master [$inst getMaster]
    if {[info exists domain($inst)]} { fail "clock reaches [$inst getName] twice" }
    if {[$master isSequential] && [[$iterm getMTerm] getSigType] eq "CLOCK"} {
      if {[string match sg13g2_lgcp_* [$master getName]]} {
        if {![info exists gate_domain([$inst getName])]} { fail "unknown clock gate [$inst getName]" }
        set domain($inst) gate_$gate_domain([$inst getName])
        trace [output_net $inst] $gate_domain([$inst getName])
      } else {
        set domain($inst) $name
      }
    } elseif {[is_buffer $inst]} {
      set domain($inst) $name
      trace [output_net $inst] $name
    } else {
      fail "clock $name reaches pin $pin of [$inst getName]"
    }
  }
}

foreach {port name} {clk root clk_out ready} {
  set net [[$block findBTerm $port] getNet]
  trace $net $name
}
foreach inst $cells {
  if {[[$inst getMaster] isSequential]} {
    if {![info exists domain($inst)]} { fail "no clock reaches [$inst getName]" }
  }
}

# combinational cells
# A cell takes the domain of the registers that its output reaches. Where it reaches several or
# none, it takes the busiest domain that feeds it, so reset buffers go to the root.
set rank {fast 0 cycle 1 ready 2 root 3 gate_fast 0 gate_cycle 1}

proc reached {inst} {
  global domain
  set found {}
  set seen [dict create $inst 1]
  set queue [list $inst]
  while {[llength $queue]} {
    set queue [lassign $queue current]
    set net [output_net $current]
    if {$net eq {}} continue
    foreach iterm [$net getITerms] {
      if {[$iterm getIoType] ne "INPUT"} continue
      set sink [$iterm getInst]
      if {[dict exists $seen $sink]} continue
      dict set seen $sink 1
      if {[[$sink getMaster] isSequential]} {
        set name [string map {gate_ {}} $domain($sink)]
        if {$name ni $found} { lappend found $name }
      } elseif {![info exists domain($sink)]} {
        lappend queue $sink
      }
    }
  }
  return $found
}

proc feeding {inst} {
  global domain
  set found {}
  set seen [dict create $inst 1]
  set queue [list $inst]
  while {[llength $queue]} {
    set queue [lassign $queue current]
    foreach iterm [$current getITerms] {
      if {[$iterm getIoType] ne "INPUT" || [$iterm getNet] eq "NULL"} continue
      foreach source [[$iterm getNet] getITerms] {
        if {[$source getIoType] ne "OUTPUT"} continue
        set driver [$source getInst]
        if {[dict exists $seen $driver]} continue
        dict set seen $driver 1
        if {[info exists domain($driver)]} {
          lappend found $domain($driver)
        } else {
          lappend queue $driver
        }
      }
    }
  }
  return $found
}

foreach inst $cells {
  if {[info exists domain($inst)]} continue
  set reach [reached $inst]
  if {[llength $reach] == 1} {
    set domain($inst) [lindex $reach 0]
    continue
  }
  set best root
  foreach name [feeding $inst] {
    if {[dict get $rank $name] < [dict get $rank $best]} { set best [string map {gate_ {}} $name] }
  }
  set domain($inst) $best
}

set groups {root gate_fast gate_cycle fast cycle ready}
foreach group $groups {
  set members($group) {}
}
foreach inst $cells {
  lappend members($domain($inst)) [sta::find_instance [$inst getName]]
}
foreach group $groups {
  puts "group $group [llength $members($group)]"
}
foreach clock {clk clk_out} {
  puts "clock $clock [get_property [get_clocks $clock] period]"
}

# power in each window
foreach {window vcd} $::env(ENERGY_WINDOWS) {
  if {![file readable $vcd]} { fail "missing $vcd" }
  read_vcd -scope sequencer_tb/dut $vcd

  # Every signal pin must carry the window's own activity. OpenSTA keeps the constraint's rate
  # on the ungated clock trees, which is right for clk while en is high, so only those may.
  set annotated 0
  set clocked 0
  foreach inst $cells {
    foreach pin [get_pins -of_objects [sta::find_instance [$inst getName]]] {
      if {[get_property $pin direction] ni {input output}} continue
      set origin [lindex [get_property $pin activity] 2]
      if {$origin eq "vcd"} {
        incr annotated
      } elseif {$origin eq "clock" && $domain($inst) in {root ready gate_fast gate_cycle}} {
        incr clocked
      } else {
        fail "[get_full_name $pin] takes its activity from '$origin' in window $window"
      }
    }
  }
  puts "pins $window $annotated $clocked"

  foreach group $groups {
    set internal 0.0
    set switching 0.0
    set leakage 0.0
    foreach instance $members($group) {
      lassign [sta::instance_power $instance [sta::cmd_scene]] cell_internal cell_switching cell_leakage
      set internal [expr {$internal + $cell_internal}]
      set switching [expr {$switching + $cell_switching}]
      set leakage [expr {$leakage + $cell_leakage}]
    }
    puts [format "power %s %s %.6e %.6e %.6e" $window $group $internal $switching $leakage]
  }
}
