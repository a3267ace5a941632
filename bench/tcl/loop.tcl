# figures of a self-timed injection run

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] crystal.tcl]

namespace eval loop {}

# signed lag of each pins crossing after start from the nearest motional current zero crossing of
# the same direction; a crossing before its zero crossing is a lead. While both pins sit on b2 their
# difference can cross zero a few times within a fraction of a nanosecond, so crossings closer than
# an eighth of a period form one transition, timed at its first crossing, and a group that ends
# where it began is no transition. A transition more than half a period after the last zero
# crossing is left out, because its own zero crossing is past the end of the run.
proc loop::lags {time current difference start} {
    set period [crystal::loaded_period]
    set events {}
    foreach direction {rise fall} {
        foreach t [measure::crossings $time $difference 0 $direction $start] {
            lappend events [list $t $direction]
        }
    }
    set transitions {}
    set group {}
    foreach event [concat [lsort -real -index 0 $events] [list {{} end}]] {
        set t [lindex $event 0]
        if {$group ne {} && ($t eq {} || $t - [lindex $group end 0] > $period / 8)} {
            if {[llength $group] % 2 == 1} {
                lappend transitions [lindex $group 0]
            }
            set group {}
        }
        lappend group $event
    }

    set lags {}
    foreach direction {rise fall} {
        set zeros [measure::crossings $time $current 0 $direction]
        if {[llength $zeros] == 0} {
            error "the motional current never crosses zero"
        }
        set end [expr {[lindex $zeros end] + $period / 2}]
        set pins [lmap transition $transitions {
            lassign $transition t sense
            expr {$sense eq $direction && $t <= $end ? $t : [continue]}
        }]
        lappend lags {*}[measure::lags $zeros $pins]
    }
    return $lags
}

# motional current gained per drive cycle from the period after first to the last period
proc loop::growth {time current first} {
    set period [crystal::loaded_period]
    set last [expr {[lindex $time end] - $period}]
    if {$last <= $first + $period} {
        error "the run ends too soon after [expr {$first * 1e9}] ns"
    }
    set im_first [measure::amplitude $time $current $first [expr {$first + $period}]]
    set im_last [measure::amplitude $time $current $last [expr {$last + $period}]]
    return [list $im_first $im_last [expr {($im_last - $im_first) / (($last - $first) / $period)}]]
}

# a square drive of vdd in phase with the current grows it by 2 vdd t / (pi lm) a cycle
proc loop::ideal_growth {vdd} {
    return [expr {2 * $vdd * [crystal::loaded_period] / (acos(-1) * $crystal::motional_l)}]
}

proc loop::print {lags im_first im_last growth vdd} {
    set degrees [expr {360 / [crystal::loaded_period]}]
    measure::figure transitions [llength $lags]
    measure::figure lag_mean_deg [expr {[tcl::mathop::+ {*}$lags] / [llength $lags] * $degrees}]
    measure::figure lag_deg [expr {[measure::worst_magnitude $lags] * $degrees}]
    measure::figure im_first_ua [expr {$im_first * 1e6}]
    measure::figure im_last_ua [expr {$im_last * 1e6}]
    measure::figure growth_ua [expr {$growth * 1e6}]
    measure::figure growth_over_ideal [expr {$growth / [ideal_growth $vdd]}]
}

# drive edges after the first that came from a decision, as {decided edges}: dec rose within
# 3 ns before the pol edge and force did not rise within 1.5 ns before it. Given a window, only
# the edges from start to stop are taken, and again the first of them is not counted. A flat
# dec or force is refused, because it is far more likely a lost probe than a loop without
# decisions or timeouts.
proc loop::decided {time pol dec force level {start {}} {stop {}}} {
    set count [llength $time]
    foreach name {time pol dec force} {
        set values [set $name]
        if {[llength $values] != $count} {
            error "$name has [llength $values] samples, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name holds '$value', which is not a number"
            }
        }
    }
    foreach earlier [lrange $time 0 end-1] later [lrange $time 1 end] {
        if {$later < $earlier} {
            error "time runs backwards at $later"
        }
    }

    set edges [lsort -real [concat [measure::crossings $time $pol $level rise] [measure::crossings $time $pol $level fall]]]
    if {$start ne {}} {
        set edges [lmap t $edges {expr {$t > $start && $t < $stop ? $t : [continue]}}]
    }
    if {[llength $edges] < 2} {
        error "pol has [llength $edges] edges, so no drive edge follows the first"
    }
    set decisions [measure::crossings $time $dec $level rise]
    if {[llength $decisions] == 0} {
        error "dec never rises"
    }
    set timeouts [measure::crossings $time $force $level rise]
    if {[llength $timeouts] == 0} {
        error "force never rises"
    }

    set decided 0
    foreach edge [lrange $edges 1 end] {
        set fresh [lmap t $decisions {expr {$t >= $edge - 3e-9 && $t <= $edge ? $t : [continue]}}]
        set forced [lmap t $timeouts {expr {$t >= $edge - 1.5e-9 && $t <= $edge ? $t : [continue]}}]
        if {[llength $fresh] > 0 && [llength $forced] == 0} {
            incr decided
        }
    }
    return [list $decided [expr {[llength $edges] - 1}]]
}
