# the routed sequencer's energy table, which flow/energy.tcl derives and writes and the model's
# characterisation reads

namespace eval sequencer_energy {
    namespace export *
    variable sources {rtl/hq_sequencer.sv rtl/hq_clock_gate.sv}
    variable columns {liberty e_sequencer_idle e_sequencer_fast e_sequencer_calibration
                      e_sequencer_cycle e_sequencer_ready p_sequencer_leakage}
    variable liberty_corners {typ slow fast}

    # The kit's standard cells have Liberty at typ (1.20 V, 25 C), slow (1.08 V, 125 C) and fast
    # (1.32 V, -40 C) only. Each model corner reads the one of its process and supply, so ss_cold
    # takes the hot slow corner and ff_hot the cold fast one.
    variable liberty_of {tt typ ss_cold slow ss_hot slow ff_hot fast}
}

proc sequencer_energy::liberty_corner {corner} {
    variable liberty_of
    if {![dict exists $liberty_of $corner]} {
        error "no Liberty corner for the model corner '$corner'"
    }
    return [dict get $liberty_of $corner]
}

# sha256 of each source, in the order of sources
proc sequencer_energy::hashes {root} {
    variable sources
    if {[auto_execok sha256sum] eq {}} {
        error "sha256sum is not installed"
    }
    set result {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "no file $path"
        }
        if {![regexp {^([0-9a-f]{64})\s} [exec sha256sum $path] -> hash]} {
            error "sha256sum gave no hash for $path"
        }
        lappend result $source $hash
    }
    return $result
}

proc sequencer_energy::header {root} {
    return "# written by make sequencer-energy (flow/energy.tcl) from the routed netlist and parasitics\
        in build/flow and the first start of tests/logic/sequencer_tb.sv on it, sha256 [hashes $root]"
}

proc sequencer_energy::write_table {path root rows} {
    variable columns
    variable liberty_corners
    set channel [open $path w]
    puts $channel [header $root]
    puts $channel [join $columns ,]
    foreach corner $liberty_corners {
        set fields [list $corner]
        foreach name [lrange $columns 1 end] {
            lappend fields [format %.4e [dict get $rows $corner $name]]
        }
        puts $channel [join $fields ,]
    }
    close $channel
}

# The energies of one model corner. A missing or garbled table, or one written from other RTL than
# the tree's, is an error, so a stale table never reaches the model.
proc sequencer_energy::read_table {path root corner} {
    variable columns
    variable liberty_corners
    set liberty [liberty_corner $corner]
    if {![file readable $path]} {
        error "no sequencer energy table $path (make sequencer-energy writes it)"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {![regexp {^# written by make sequencer-energy .* sha256 (.*)$} [lindex $lines 0] -> recorded]} {
        error "$path does not begin with the line that make sequencer-energy writes"
    }
    if {[catch {dict size $recorded}]} {
        error "$path: unreadable hashes '$recorded'"
    }
    set current [hashes $root]
    dict for {source hash} $current {
        if {![dict exists $recorded $source]} {
            error "$path records no hash of $source"
        }
        if {[dict get $recorded $source] ne $hash} {
            error "$path was written from another $source than the one in the tree; run make sequencer-energy"
        }
    }
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "$path has the columns '[lindex $lines 1]', expected '[join $columns ,]'"
    }

    set rows [dict create]
    foreach line [lrange $lines 2 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path: unreadable row '$line'"
        }
        set name [lindex $fields 0]
        if {$name ni $liberty_corners || [dict exists $rows $name]} {
            error "$path: unexpected row '$line'"
        }
        foreach column [lrange $columns 1 end] value [lrange $fields 1 end] {
            if {![string is double -strict $value] || !($value > 0.0 && $value < 1.0)} {
                error "$path: $column at $name is not a positive number below 1: '$value'"
            }
            dict set rows $name $column $value
        }
    }
    if {![dict exists $rows $liberty]} {
        error "$path has no row for the $liberty corner"
    }
    return [dict get $rows $liberty]
}

# Energies of one corner from its power by window and group. Both gates are closed in the idle
# window, and their power there is taken off their power in the others. OpenSTA runs the ungated
# clk_out tree at the constraint's period, so the READY counter's energy is per such period.
proc sequencer_energy::derive {windows power slicer_period} {
    foreach window {calibration drive idle} {
        if {![dict exists $windows $window]} {
            error "no $window window"
        }
        foreach group {root gate_fast gate_cycle fast cycle ready} {
            if {![dict exists $power $window $group]} {
                error "no power of $group in the $window window"
            }
            lassign [dict get $power $window $group] internal switching leakage
            set dynamic($window,$group) [expr {$internal + $switching}]
            set leak($window,$group) $leakage
        }
        set clocks($window) [dict get $windows $window clocks]
        set seconds($window) [dict get $windows $window seconds]
    }
    set cycle_edges [dict get $windows drive cycle_edges]
    if {$cycle_edges <= 0} {
        error "no cycle clock edge in the drive window"
    }

    # the tree ahead of the gates runs alike in every window
    if {abs($dynamic(drive,root) - $dynamic(idle,root)) > 0.02 * $dynamic(idle,root)} {
        error "the clock tree ahead of the gates draws $dynamic(drive,root) W while driving against\
            $dynamic(idle,root) W after release"
    }

    set idle_gates [expr {$dynamic(idle,gate_fast) + $dynamic(idle,gate_cycle)}]
    set result [dict create]
    dict set result e_sequencer_idle [expr {($dynamic(idle,root) + $idle_gates) * $seconds(idle) / $clocks(idle)}]
    dict set result e_sequencer_fast [expr {($dynamic(drive,fast) + $dynamic(drive,gate_fast) - $dynamic(idle,gate_fast))
                                            * $seconds(drive) / $clocks(drive)}]
    dict set result e_sequencer_calibration [expr {($dynamic(calibration,fast) + $dynamic(calibration,cycle)
                                                    + $dynamic(calibration,gate_fast) + $dynamic(calibration,gate_cycle)
                                                    - $idle_gates) * $seconds(calibration) / $clocks(calibration)}]
    dict set result e_sequencer_cycle [expr {($dynamic(drive,cycle) + $dynamic(drive,gate_cycle) - $dynamic(idle,gate_cycle))
                                             * $seconds(drive) / $cycle_edges}]
    dict set result e_sequencer_ready [expr {$dynamic(idle,ready) * $slicer_period}]
    set leakage 0.0
    foreach group {root gate_fast gate_cycle fast cycle ready} {
        set leakage [expr {$leakage + $leak(drive,$group)}]
    }
    dict set result p_sequencer_leakage $leakage
    dict for {name value} $result {
        if {!($value > 0.0)} {
            error "$name comes out at $value"
        }
    }
    return $result
}

# first and last time stamp of a VCD in seconds, from the picoseconds that Icarus writes
proc sequencer_energy::vcd_span {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\$timescale\s+1ps\s+\$end} $text]} {
        error "$path is not in picoseconds"
    }
    set stamps [regexp -all -inline -line {^#([0-9]+)$} $text]
    if {[llength $stamps] < 4} {
        error "$path has fewer than two time stamps"
    }
    return [list [expr {[lindex $stamps 1] * 1e-12}] [expr {[lindex $stamps end] * 1e-12}]]
}

# The kit's Liberty gives some input pins, every register's clock among them, conditional
# internal_power groups and a default without a condition that repeats one of them. OpenSTA adds
# the default to the others (an idle sg13g2_dfrbpq_1 comes to 53 fJ a clock at typ instead of
# 21 fJ), so the analysis reads a copy without it. Returns the copy and the groups left out.
proc sequencer_energy::without_default_power {text} {
    set lines [split $text \n]
    set depth 0
    set pin -1
    set pins {}
    set groups {}
    set index 0
    foreach line $lines {
        if {[regexp {^\s*pin\s*\(} $line]} {
            set pin [llength $pins]
            lappend pins [dict create depth $depth direction {}]
        } elseif {$pin >= 0 && $depth == [dict get [lindex $pins $pin] depth] + 1
                  && [regexp {^\s*direction\s*:\s*"?(\w+)"?\s*;} $line -> direction]} {
            lset pins $pin [dict replace [lindex $pins $pin] direction $direction]
        } elseif {$pin >= 0 && [regexp {^\s*internal_power\s*\(} $line]} {
            set group [dict create pin $pin start $index depth $depth conditional 0]
        } elseif {[info exists group] && [regexp {^\s*when\s*:} $line]} {
            dict set group conditional 1
        }
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth < 0} {
            error "unbalanced braces at line [expr {$index + 1}] of the Liberty"
        }
        if {[info exists group] && $depth == [dict get $group depth]} {
            dict set group stop $index
            lappend groups $group
            unset group
        }
        if {$pin >= 0 && $depth == [dict get [lindex $pins $pin] depth]} {
            set pin -1
        }
        incr index
    }
    if {$depth != 0} {
        error "unbalanced braces at the end of the Liberty"
    }

    foreach group $groups {
        set kinds([dict get $group pin]) {}
    }
    foreach group $groups {
        lappend kinds([dict get $group pin]) [dict get $group conditional]
    }
    set drop {}
    foreach group $groups {
        set pin [dict get $group pin]
        if {[dict get [lindex $pins $pin] direction] eq "input" && !([dict get $group conditional])
            && 1 in $kinds($pin)} {
            lappend drop [dict get $group start] [dict get $group stop]
        }
    }
    set kept {}
    set index 0
    foreach {start stop} $drop {
        lappend kept {*}[lrange $lines $index [expr {$start - 1}]]
        set index [expr {$stop + 1}]
    }
    lappend kept {*}[lrange $lines $index end]
    return [list [join $kept \n] [expr {[llength $drop] / 2}]]
}
