# figures of the model testbench: block parameters from transistor waveforms, and start-up
# figures from the model's own tables

namespace eval model {
    namespace export *
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# energy drawn from a supply between two times; ngspice gives a source's current into its
# positive node, so a supply that delivers power shows a negative current
proc model::supply_energy {times volts currents start stop} {
    set drawn [lmap current $currents {expr {-$current}}]
    return [measure::energy $times [lrepeat [llength $times] $volts] $drawn $start $stop]
}

# mean energy per drive cycle between the first and last of the given cycle starts
proc model::energy_per_cycle {times volts currents starts} {
    if {[llength $starts] < 2} {
        error "fewer than two cycle starts"
    }
    set energy [supply_energy $times $volts $currents [lindex $starts 0] [lindex $starts end]]
    return [expr {$energy / ([llength $starts] - 1)}]
}

# first and last time between start and stop at which a switch current reaches the given
# fraction of its peak
proc model::switch_window {times currents start stop fraction} {
    set peak 0.0
    foreach t $times i $currents {
        if {$t < $start} continue
        if {$t > $stop} break
        if {abs($i) > $peak} {
            set peak [expr {abs($i)}]
        }
    }
    if {$peak == 0} {
        error "no switch current between $start and $stop"
    }
    set level [expr {$fraction * $peak}]
    set on {}
    set off {}
    set previous_time {}
    foreach t $times i $currents {
        if {$t > $stop} break
        if {$t >= $start && $previous_time ne {}} {
            set a [expr {abs($previous_current)}]
            set b [expr {abs($i)}]
            if {$on eq {} && $a < $level && $b >= $level} {
                set on [expr {$previous_time + ($level - $a) * ($t - $previous_time) / ($b - $a)}]
            }
            if {$on ne {} && $a >= $level && $b < $level} {
                set off [expr {$previous_time + ($a - $level) * ($t - $previous_time) / ($a - $b)}]
            }
        }
        set previous_time $t
        set previous_current $i
    }
    if {$on eq {}} {
        error "the switch current was already on at $start"
    }
    if {$off eq {}} {
        set off $stop
    }
    return [list $on $off]
}

# conductance of a switch over a window: the charge it delivered to the pin over the time
# integral of the voltage across it
proc model::window_conductance {times currents pin source on off} {
    set charge [measure::integrate $times $currents $on $off]
    set across [lmap s $source p $pin {expr {$s - $p}}]
    set integral [measure::integrate $times $across $on $off]
    if {$integral == 0 || $charge / $integral <= 0} {
        error "the switch moved no charge towards its source between $on and $off"
    }
    return [expr {$charge / $integral}]
}

# capacitance of a pin to ground from the charge its pull-up delivered while the pin rose and
# the other pin fell
proc model::pin_capacitance {charge rise fall cross_c} {
    if {$rise <= 0} {
        error "the pin did not rise"
    }
    return [expr {($charge + $cross_c * $fall) / $rise - $cross_c}]
}

# amplitude at which a resistance that falls with amplitude reaches a given value, linear
# between the points
proc model::falls_to {amplitudes resistances value} {
    foreach a0 [lrange $amplitudes 0 end-1] a1 [lrange $amplitudes 1 end] r0 [lrange $resistances 0 end-1] r1 [lrange $resistances 1 end] {
        if {$r0 >= $value && $r1 < $value} {
            return [expr {$a0 + ($a1 - $a0) * double($r0 - $value) / ($r0 - $r1)}]
        }
    }
    error "the resistance never falls to $value between [lindex $amplitudes 0] and [lindex $amplitudes end]"
}

# the model's events file: one name and one number per line
proc model::read_events {path} {
    set channel [open $path r]
    set events [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq {}} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path: unreadable line '$line'"
        }
        dict set events [lindex $line 0] [lindex $line 1]
    }
    close $channel
    return $events
}

proc model::event {events name} {
    if {![dict exists $events $name]} {
        error "the model run has no event $name"
    }
    return [dict get $events $name]
}

# time from enable to the end of the first run of count slicer periods within ppm of the
# loaded period, counting edges after handover only
proc model::valid_time {edges enable handover period ppm count} {
    set after [lmap edge $edges {expr {$edge > $handover ? $edge : [continue]}}]
    return [expr {[measure::first_valid $after $period $ppm $count] - $enable}]
}

proc model::median {values} {
    if {[llength $values] == 0} {
        error "no values for a median"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
}

# first clock edge at or after a time, on a grid that starts at first
proc model::next_edge {time first period} {
    return [expr {$first + $period * ceil(($time - $first) / $period)}]
}

# time from the clock edge that first follows the nearest trip crossing to a toggle; it is
# negative where the toggle comes before that edge
proc model::latency {toggle trips first period} {
    set crossing [expr {$toggle - [lindex [measure::lags $trips [list $toggle]] 0]}]
    return [expr {$toggle - [next_edge $crossing $first $period]}]
}

# smallest swing of a ladder (pairs of swing and bad cycles) below which no larger swing failed
proc model::smallest_swing {rows} {
    if {[llength $rows] == 0} {
        error "no swings to choose from"
    }
    set smallest {}
    foreach row [lsort -real -decreasing -index 0 $rows] {
        lassign $row swing bad
        if {![string is double -strict $swing] || ![string is integer -strict $bad]} {
            error "unreadable swing row '$row'"
        }
        if {$bad > 0} {
            break
        }
        set smallest $swing
    }
    if {$smallest eq {}} {
        error "the slicer failed even at the largest swing, [lindex [lsort -real -decreasing -index 0 $rows] 0 0] V"
    }
    return $smallest
}

# the model's slicer edges: a header line, then one time a line; a run without edges gives none
proc model::read_edges {path} {
    if {![file exists $path]} {
        error "no edge file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[string trim [lindex $lines 0]] ne "time"} {
        error "$path has no header line"
    }
    set edges {}
    foreach line [lrange $lines 1 end] {
        if {![string is double -strict [string trim $line]]} {
            error "$path: unreadable line '$line'"
        }
        lappend edges [string trim $line]
    }
    return $edges
}
