# known-answer tests of bench/tcl/loop.tcl

source [file join [file dirname [info script]] .. bench tcl loop.tcl]

set period [crystal::loaded_period]
set omega [expr {2 * $pi / $period}]
set step [expr {$period / 1000}]

# a current growing by 2 ua a cycle from 100 ua; half its peak-to-peak over the second period is
# the mean of 102.5 and 103.5 ua
set rate [expr {2e-6 / $period}]
lassign [sampled [list t "expr {(100e-6 + $rate * \$t) * sin($omega * \$t)}"] 0 [expr {10 * $period}] $step] times current
lassign [loop::growth $times $current $period] im_first im_last growth
near growth_per_cycle $growth 2e-6 0.05e-6
near growth_first_amplitude $im_first 103e-6 0.2e-6
lassign [sampled [list t "expr {100e-6 * sin($omega * \$t)}"] 0 [expr {10 * $period}] $step] times steady
near growth_steady [lindex [loop::growth $times $steady $period] 2] 0.0 1e-9
fails growth_too_short {loop::growth $times $current [expr {9 * $period}]} "*too soon*"

# pins that cross 20 degrees early read as a lead, and 40 degrees late as a lag
set lead [expr {20.0 / 360 * $period}]
set lag [expr {40.0 / 360 * $period}]
lassign [sampled [list t "expr {sin($omega * (\$t + $lead))}"] 0 [expr {10 * $period}] $step] times early
set signed [lsort -real [loop::lags $times $current $early [expr {$period / 2}]]]
near lead_first [lindex $signed 0] [expr {-$lead}] [expr {2 * $step}]
near lead_last [lindex $signed end] [expr {-$lead}] [expr {2 * $step}]
lassign [sampled [list t "expr {sin($omega * (\$t - $lag))}"] 0 [expr {10 * $period}] $step] times late
set signed [lsort -real [loop::lags $times $current $late [expr {$period / 2}]]]
near lag_first [lindex $signed 0] $lag [expr {2 * $step}]
near lag_count [llength $signed] 19 1
near ideal_growth_at_1v2 [loop::ideal_growth 1.2] 3.854e-6 0.01e-6
fails lags_no_current {loop::lags $times [lrepeat [llength $times] 1e-6] $early 0} "*never crosses zero*"

# pins that wobble across zero twice more within 0.4 ns of each 40-degree-late crossing count once
set wobble [lmap t $times v $late {
    set phase [expr {fmod($omega * ($t - $lag), $pi)}]
    expr {$phase > 0.02 && $phase < 0.06 ? -$v : $v}
}]
set signed [lsort -real [loop::lags $times $current $wobble [expr {$period / 2}]]]
near wobble_count [llength $signed] 19 1
near wobble_first [lindex $signed 0] $lag [expr {2 * $step}]
near wobble_last [lindex $signed end] $lag [expr {2 * $step}]

# drive edges from decisions: pol toggles at 5 ns, the preset's edge, then every 15 ns to 80 ns,
# and only the edges at 20 and 65 ns are decided. Falling dec and force edges inside the windows
# and a dec rise ahead of the preset's edge catch a swapped edge or a counted first edge.
proc switched {toggles t} {
    set high 0
    foreach toggle $toggles {
        if {$t >= $toggle} {
            set high [expr {1 - $high}]
        }
    }
    return [expr {1.2 * $high}]
}

set fine 10e-12
set switch_times(pol) {5.005e-9 20.005e-9 35.005e-9 50.005e-9 65.005e-9 80.005e-9}
set switch_times(dec) {4.005e-9 4.505e-9 18.005e-9 18.505e-9 20.505e-9 21.005e-9 33.505e-9 34.005e-9
    49.205e-9 49.705e-9 63.005e-9 63.505e-9 76.005e-9 78.505e-9}
set switch_times(force) {16.005e-9 19.005e-9 34.005e-9 34.505e-9 48.905e-9 49.405e-9 62.505e-9 63.005e-9}
foreach name {pol dec force} {
    lassign [sampled [list t "switched {$switch_times($name)} \$t"] 0 90e-9 $fine] times drive($name)
}
lassign [loop::decided $times $drive(pol) $drive(dec) $drive(force) 0.6] decided edges
near decided_count $decided 2 0
near decided_edges $edges 5 0

# a window from 19 to 70 ns takes the edges at 20, 35, 50 and 65 ns and counts the last three,
# of which only the one at 65 ns is decided
lassign [loop::decided $times $drive(pol) $drive(dec) $drive(force) 0.6 19e-9 70e-9] decided edges
near decided_window_count $decided 1 0
near decided_window_edges $edges 3 0

# pol that starts high gives the same count
set inverted [lmap v $drive(pol) {expr {1.2 - $v}}]
lassign [loop::decided $times $inverted $drive(dec) $drive(force) 0.6] decided edges
near decided_count_inverted $decided 2 0
near decided_edges_inverted $edges 5 0

# one decision 1.4 ns ahead of the edge at 35 ns, against a force far off, 3 ns ahead of the edge,
# or 0.4 ns after or before the decision
proc pulses {rises t} {
    return [switched [concat {*}[lmap rise $rises {list $rise [expr {$rise + 0.5e-9}]}]] $t]
}
set single {}
foreach case {{33.605e-9 10.005e-9} {33.605e-9 32.005e-9} {33.605e-9 34.005e-9} {34.005e-9 33.605e-9}} {
    lassign $case dec_rise force_rise
    lassign [sampled [list t "pulses $dec_rise \$t"] 0 90e-9 $fine] times dec_single
    lassign [sampled [list t "pulses $force_rise \$t"] 0 90e-9 $fine] times force_single
    lappend single [lindex [loop::decided $times $drive(pol) $dec_single $force_single 0.6] 0]
}
near decided_force_far [lindex $single 0] 1 0
near decided_force_3ns_ahead [lindex $single 1] 1 0
near decided_force_after_dec [lindex $single 2] 0 0
near decided_force_before_dec [lindex $single 3] 0 0

# missing or garbled input
fails decided_no_force {loop::decided $times $drive(pol) $drive(dec) {} 0.6} "*force has 0 samples*"
fails decided_short_dec {loop::decided $times $drive(pol) [lrange $drive(dec) 1 end] $drive(force) 0.6} "*dec has*"
fails decided_text {loop::decided $times [lreplace $drive(pol) 7 7 1.2V] $drive(dec) $drive(force) 0.6} "*not a number*"
fails decided_nan {loop::decided $times $drive(pol) [lreplace $drive(dec) 7 7 nan] $drive(force) 0.6} "*not a number*"
fails decided_backwards {loop::decided [lreverse $times] $drive(pol) $drive(dec) $drive(force) 0.6} "*backwards*"
fails decided_one_edge {loop::decided $times [lmap t $times {switched 5e-9 $t}] $drive(dec) $drive(force) 0.6} "*no drive edge*"
fails decided_flat_dec {loop::decided $times $drive(pol) [lrepeat [llength $times] 0.0] $drive(force) 0.6} "*dec never rises*"
fails decided_flat_force {loop::decided $times $drive(pol) $drive(dec) [lrepeat [llength $times] 1.2] 0.6} "*force never rises*"
