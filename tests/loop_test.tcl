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
