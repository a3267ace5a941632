# figures of the loop run, from loop.dat in the run folder

set here [file dirname [info script]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl crystal.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) loop.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2}]
set time [measure::column $table time]
set period [crystal::loaded_period]

# self-timed transitions start once arm is up
set armed [lindex [measure::crossings $time [measure::column $table v(arm)] $half rise] 0]
if {$armed eq {}} {
    error "arm never rose"
}

# signed lag of each pins crossing at b2 from the nearest motional current zero crossing of the
# same direction; a crossing before its zero crossing is a lead
set current [measure::column $table i(vim)]
set difference [lmap p [measure::column $table v(xp)] n [measure::column $table v(xn)] {expr {$p - $n}}]
set lags {}
foreach direction {rise fall} {
    set pins [measure::crossings $time $difference 0 $direction $armed]
    set zeros [measure::crossings $time $current 0 $direction]
    lappend lags {*}[measure::lags $zeros $pins]
}
if {[llength $lags] < 16} {
    error "only [llength $lags] self-timed transitions"
}
set worst [measure::worst_magnitude $lags]

# growth of the motional current per drive cycle over the self-timed cycles
set first [expr {$armed + $period}]
set last [expr {[lindex $time end] - $period}]
set im_first [measure::amplitude $time $current $first [expr {$first + $period}]]
set im_last [measure::amplitude $time $current $last [expr {$last + $period}]]
set growth [expr {($im_last - $im_first) / (($last - $first) / $period)}]

# sense node kick as the sense switch closes
set kick [measure::peak $time [measure::column $table v(xana.xcore.vsn)] $armed [lindex $time end]]

measure::figure transitions [llength $lags]
measure::figure lag_mean_deg [expr {[tcl::mathop::+ {*}$lags] / [llength $lags] * 360 / $period}]
measure::figure lag_deg [expr {$worst * 360 / $period}]
measure::figure im_first_ua [expr {$im_first * 1e6}]
measure::figure im_last_ua [expr {$im_last * 1e6}]
measure::figure growth_ua [expr {$growth * 1e6}]

# a square drive of the supply in phase with the current grows it by 2 vdd t / (pi lm) a cycle
set ideal [expr {2 * $env(SIGNOFF_VDDB) * $period / (acos(-1) * $crystal::motional_l)}]
measure::figure growth_over_ideal [expr {$growth / $ideal}]
measure::figure vsn_peak_mv [expr {$kick * 1e3}]
