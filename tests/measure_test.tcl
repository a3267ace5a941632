# known-answer tests of bench/tcl/measure.tcl

source [file join [file dirname [info script]] .. bench tcl measure.tcl]

set period 31.28e-9
set omega [expr {2 * $pi / $period}]
set step [expr {$period / 2000}]

# integrals
lassign [sampled {t {expr {2.0}}} 0 3 0.01] times values
near integrate_constant [measure::integrate $times $values 0 3] 6.0 1e-9
near integrate_inside [measure::integrate $times $values 0.005 1.005] 2.0 1e-9

lassign [sampled [list t "expr {sin($omega * \$t) ** 2}"] 0 $period $step] times values
near integrate_sine_squared [measure::integrate $times $values 0 $period] [expr {$period / 2}] [expr {$period * 1e-5}]

lassign [sampled [list t "expr {sin($omega * \$t)}"] 0 $period $step] times values
near integrate_sine [measure::integrate $times $values 0 $period] 0.0 [expr {$period * 1e-6}]
fails integrate_empty_window {measure::integrate $times $values 2e-9 1e-9} "*empty*"

# energy and its sign
lassign [sampled {t {expr {1e-3}}} 0 1e-6 1e-9] times currents
set voltages [lrepeat [llength $times] 1.2]
near energy_supply [measure::energy $times $voltages $currents 0 1e-6] 1.2e-9 1e-15
set returned [lmap current $currents {expr {-$current}}]
near energy_returned [measure::energy $times $voltages $returned 0 1e-6] -1.2e-9 1e-15

# crossings, both edges
lassign [sampled [list t "expr {sin($omega * \$t - 0.3)}"] 0 [expr {3 * $period}] $step] times values
set first_rise [expr {0.3 / $omega}]
set rises [measure::crossings $times $values 0 rise]
set falls [measure::crossings $times $values 0 fall]
near rise_count [llength $rises] 3 0
near rise_first [lindex $rises 0] $first_rise 1e-13
near fall_first [lindex $falls 0] [expr {$first_rise + $period / 2}] 1e-13
near period_from_rises [lindex [measure::differences $rises] 0] $period 1e-13
near rise_after_start [lindex [measure::crossings $times $values 0 rise 20e-9] 0] [expr {$first_rise + $period}] 1e-13
fails crossing_direction {measure::crossings $times $values 0 up} "*rise or fall*"

# lag of each event behind the latest reference, with a sine and its delayed square
set lag [expr {50.0 / 360 * $period}]
lassign [sampled [list t "expr {sin($omega * \$t - 0.3)}"] 0 [expr {3 * $period}] $step] times values
set zeros [measure::crossings $times $values 0 rise]
lassign [sampled [list t "expr {sin($omega * (\$t - $lag) - 0.3) > 0 ? 1.0 : -1.0}"] 0 [expr {3 * $period}] $step] times square
set edges [measure::crossings $times $square 0 rise $step]
near lag_of_delayed_edges [measure::worst [measure::lags $zeros $edges]] $lag [expr {2 * $step}]
near lag_count [llength [measure::lags $zeros $edges]] 3 0
near lag_picks_latest [lindex [measure::lags {1e-9 3e-9 9e-9} {4e-9}] 0] 1e-9 1e-18
near lag_unordered_events [measure::worst [measure::lags {1e-9 3e-9} {5e-9 3.5e-9}]] 2e-9 1e-18
near lag_sine_in_phase [measure::worst_magnitude [measure::lags $zeros $zeros]] 0.0 1e-18

# signed lag: an event just before its reference is a lead, just after it a lag, whatever the
# order of the references
near lead_before_reference [lindex [measure::lags {5e-9 36.28e-9} {4e-9}] 0] -1e-9 1e-18
near lead_before_reference_reversed [lindex [measure::lags {36.28e-9 5e-9} {4e-9}] 0] -1e-9 1e-18
near lead_after_previous_period [lindex [measure::lags {-26.28e-9 5e-9} {4e-9}] 0] -1e-9 1e-18
near lag_after_reference [lindex [measure::lags {5e-9 36.28e-9} {6e-9}] 0] 1e-9 1e-18
near lag_after_reference_reversed [lindex [measure::lags {36.28e-9 5e-9} {6e-9}] 0] 1e-9 1e-18
near lag_tie_to_earlier [lindex [measure::lags {2e-9 4e-9} {3e-9}] 0] 1e-9 1e-18
near lag_tie_to_earlier_reversed [lindex [measure::lags {4e-9 2e-9} {3e-9}] 0] 1e-9 1e-18
near lead_larger_than_lag [measure::worst_magnitude [measure::lags {5e-9 36.28e-9} {2e-9 37.28e-9}]] 3e-9 1e-18
near lead_larger_than_lag_reversed [measure::worst_magnitude [measure::lags {5e-9 36.28e-9} {37.28e-9 2e-9}]] 3e-9 1e-18
near lag_larger_than_lead [measure::worst_magnitude [measure::lags {5e-9 36.28e-9} {4e-9 39.28e-9}]] 3e-9 1e-18
fails lag_no_reference {measure::lags {} {4e-9}} "*no reference*"
fails lag_garbled_event {measure::lags {1e-9} {abc}} "*non-numeric*"
fails worst_magnitude_empty {measure::worst_magnitude {}} "*no values*"

# ten valid periods
set edges {0.0}
set t 0.0
foreach length {31.40 31.35 31.31 31.28 31.28 31.28 31.28 31.29 31.28 31.28 31.28 31.27 31.28 31.28} {
    set t [expr {$t + $length * 1e-9}]
    lappend edges $t
}
near first_valid_after_settling [measure::first_valid $edges 31.28e-9 500 10] [lindex $edges 13] 1e-15

set edges {0.0}
set t 0.0
foreach length {31.28 31.28 31.28 31.28 31.28 31.40 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28} {
    set t [expr {$t + $length * 1e-9}]
    lappend edges $t
}
near first_valid_restarts [measure::first_valid $edges 31.28e-9 500 10] [lindex $edges 16] 1e-15
fails first_valid_none {measure::first_valid {0 31.4e-9 62.8e-9} 31.28e-9 500 10} "*no 10 consecutive*"

# amplitude and peak
lassign [sampled [list t "expr {0.1 + 0.28e-3 * sin($omega * \$t)}"] 0 $period $step] times values
near amplitude_offset_sine [measure::amplitude $times $values 0 $period] 0.28e-3 1e-9
lassign [sampled [list t "expr {-0.28e-3 * sin($omega * \$t) - 0.05e-3}"] 0 $period $step] times values
near peak_negative_side [measure::peak $times $values 0 $period] 0.33e-3 1e-9
fails peak_no_samples {measure::peak $times $values 1 2} "*no sample*"

# worst of unequal values, both orders
near worst_max_ascending [measure::worst {0.4 0.9 0.6}] 0.9 0
near worst_max_descending [measure::worst {0.9 0.4 0.6}] 0.9 0
near worst_min_ascending [measure::worst {0.4 0.9 0.6} min] 0.4 0
near worst_min_descending [measure::worst {0.9 0.6 0.4} min] 0.4 0
fails worst_empty {measure::worst {}} "*no values*"
fails worst_garbled {measure::worst {0.4 abc}} "*not a number*"

# slicer cycles
set windows {}
for {set k 0} {$k <= 5} {incr k} {
    lappend windows [expr {$k * $period}]
}
set clean [list t "expr {0.6 + 0.6 * tanh(20 * sin($omega * \$t + 0.5))}"]
lassign [sampled $clean 0 [expr {5 * $period}] $step] times values
near bad_cycles_clean [measure::bad_cycles $times $values $windows 0.12 1.08] 0 0
set glitch [list t "expr {(\$t > 1.2 * $period && \$t < 1.21 * $period) ? 0.0 : 0.6 + 0.6 * tanh(20 * sin($omega * \$t + 0.5))}"]
lassign [sampled $glitch 0 [expr {5 * $period}] $step] times values
near bad_cycles_glitch [measure::bad_cycles $times $values $windows 0.12 1.08] 1 0
set weak [list t "expr {0.6 + ((\$t > 3 * $period && \$t < 4 * $period) ? 0.4 : 0.6) * tanh(20 * sin($omega * \$t + 0.5))}"]
lassign [sampled $weak 0 [expr {5 * $period}] $step] times values
near bad_cycles_weak_swing [measure::bad_cycles $times $values $windows 0.12 1.08] 1 0
lassign [sampled {t {expr {0.6}}} 0 [expr {5 * $period}] $step] times values
near bad_cycles_stuck [measure::bad_cycles $times $values $windows 0.12 1.08] 5 0
fails bad_cycles_no_windows {measure::bad_cycles $times $values {0} 0.12 1.08} "*fewer than two*"

# bench crystal
source [file join [file dirname [info script]] .. bench tcl crystal.tcl]
near loaded_period [crystal::loaded_period] 31.2817e-9 0.0001e-9

# tables
set folder [file join [pwd] build tests]
file mkdir $folder
set good [file join $folder good.dat]
set channel [open $good w]
puts $channel " time v(xp) i(vdd)"
puts $channel " 0.0 0.1 -1e-3"
puts $channel " 1e-9 0.2 -2e-3"
puts $channel " 2e-9 0.3 -3e-3"
close $channel
set table [measure::read_table $good]
near table_column [lindex [measure::column $table V(XP)] 2] 0.3 0
near table_at [measure::at [measure::column $table time] [measure::column $table i(vdd)] 1.5e-9] -2.5e-3 1e-12
fails table_outside {measure::at [measure::column $table time] [measure::column $table v(xp)] 3e-9} "*outside*"
fails table_missing_vector {measure::column $table v(xn)} "*no vector*"
fails table_missing_file {measure::read_table [file join $folder absent.dat]} "*no waveform file*"

foreach {name text pattern} {
    garbled " time v(xp)\n 0.0 0.1\n 1e-9 nan(ind)\n 2e-9 0.3" "*not a number*"
    short_line " time v(xp)\n 0.0 0.1\n 1e-9\n 2e-9 0.3" "*fields*"
    no_header " 0.0 0.1\n 1e-9 0.2\n 2e-9 0.3" "*no header*"
    empty "" "*no waveform*"
} {
    set path [file join $folder $name.dat]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    fails table_$name [list measure::read_table $path] $pattern
}
