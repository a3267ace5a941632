# waveform measurements on ngspice wrdata tables (wr_singlescale, wr_vecnames)

namespace eval measure {
    namespace export *
}

proc measure::read_table {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[string is double -strict [lindex $names 0]]} {
        error "$path has no header line of vector names"
    }
    set width [llength $names]
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, not $width"
        }
        set index 0
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            lappend column($index) $value
            incr index
        }
    }

    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "the waveform has no vector $name (it has [dict keys $table])"
    }
    return [dict get $table $key]
}

# value at time t, linear between samples
proc measure::at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# trapezoidal integral of values over [start, stop]
proc measure::integrate {times values start stop} {
    if {$stop <= $start} {
        error "integration window $start to $stop is empty"
    }
    set total 0.0
    set previous_time $start
    set previous_value [at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} continue
        if {$t >= $stop} break
        set total [expr {$total + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set last [at $times $values $stop]
    return [expr {$total + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
}

# energy drawn from a supply: voltage times the current into the circuit
proc measure::energy {times voltages currents start stop} {
    set power {}
    foreach v $voltages i $currents {
        lappend power [expr {$v * $i}]
    }
    return [integrate $times $power $start $stop]
}

# interpolated times where values cross level; direction rise or fall
proc measure::crossings {times values level direction {start -1e99}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne {} && $t > $start} {
            set up [expr {$previous_value < $level && $v >= $level}]
            set down [expr {$previous_value > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return $found
}

# signed delay of each event from the nearest reference time, so an event just before its
# reference reads as a small lead and never as most of a period; a tie goes to the earlier one
proc measure::lags {references events} {
    if {[llength $references] == 0} {
        error "no reference times"
    }
    set result {}
    foreach event $events {
        set nearest {}
        foreach reference $references {
            if {$nearest eq {} || abs($event - $reference) < abs($event - $nearest)
                    || (abs($event - $reference) == abs($event - $nearest) && $reference < $nearest)} {
                set nearest $reference
            }
        }
        lappend result [expr {$event - $nearest}]
    }
    return $result
}

proc measure::differences {edges} {
    set result {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

# end time of the first run of count consecutive periods within ppm of reference
proc measure::first_valid {edges reference ppm count} {
    set limit [expr {$reference * $ppm * 1e-6}]
    set run 0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {abs(($b - $a) - $reference) <= $limit} {
            incr run
            if {$run == $count} {
                return $b
            }
        } else {
            set run 0
        }
    }
    error "no $count consecutive periods lie within $ppm ppm of $reference"
}

# peak magnitude of a signal over [start, stop]
proc measure::peak {times values start stop} {
    set best {}
    foreach t $times v $values {
        if {$t < $start} continue
        if {$t > $stop} break
        if {$best eq {} || abs($v) > $best} {
            set best [expr {abs($v)}]
        }
    }
    if {$best eq {}} {
        error "no sample between $start and $stop"
    }
    return $best
}

# amplitude of an oscillation: half the peak-to-peak over [start, stop]
proc measure::amplitude {times values start stop} {
    set high {}
    set low {}
    foreach t $times v $values {
        if {$t < $start} continue
        if {$t > $stop} break
        if {$high eq {} || $v > $high} {set high $v}
        if {$low eq {} || $v < $low} {set low $v}
    }
    if {$high eq {}} {
        error "no sample between $start and $stop"
    }
    return [expr {0.5 * ($high - $low)}]
}

proc measure::mean {times values start stop} {
    return [expr {[integrate $times $values $start $stop] / ($stop - $start)}]
}

proc measure::worst {values {sense max}} {
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set best [lindex $values 0]
    foreach v $values {
        if {![string is double -strict $v]} {
            error "'$v' is not a number"
        }
        if {($sense eq "max" && $v > $best) || ($sense eq "min" && $v < $best)} {
            set best $v
        }
    }
    return $best
}

# largest magnitude of signed values
proc measure::worst_magnitude {values} {
    return [worst [lmap value $values {expr {abs($value)}}] max]
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# windows (consecutive edge times) that do not hold exactly one rising and one falling
# full-swing transition of values between the levels low and high
proc measure::bad_cycles {times values windows low high} {
    if {[llength $windows] < 2} {
        error "fewer than two window edges"
    }
    set middle [expr {0.5 * ($low + $high)}]
    set rises [crossings $times $values $middle rise]
    set falls [crossings $times $values $middle fall]
    set bad 0
    foreach start [lrange $windows 0 end-1] stop [lrange $windows 1 end] {
        set up [llength [lmap t $rises {expr {$t >= $start && $t < $stop ? $t : [continue]}}]]
        set down [llength [lmap t $falls {expr {$t >= $start && $t < $stop ? $t : [continue]}}]]
        set highest -1e99
        set lowest 1e99
        foreach t $times v $values {
            if {$t < $start} continue
            if {$t >= $stop} break
            if {$v > $highest} {set highest $v}
            if {$v < $lowest} {set lowest $v}
        }
        if {$up != 1 || $down != 1 || $highest < $high || $lowest > $low} {
            incr bad
        }
    }
    return $bad
}
