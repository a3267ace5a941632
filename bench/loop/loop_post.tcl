# figures of the loop run, from loop.dat in the run folder

source [file join [file dirname [info script]] .. tcl loop.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) loop.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2}]
set time [measure::column $table time]

# self-timed transitions start once arm is up
set armed [lindex [measure::crossings $time [measure::column $table v(arm)] $half rise] 0]
if {$armed eq {}} {
    error "arm never rose"
}

set current [measure::column $table i(vim)]
set difference [lmap p [measure::column $table v(xp)] n [measure::column $table v(xn)] {expr {$p - $n}}]
set lags [loop::lags $time $current $difference $armed]
if {[llength $lags] < 16} {
    error "only [llength $lags] self-timed transitions"
}
lassign [loop::growth $time $current [expr {$armed + [crystal::loaded_period]}]] im_first im_last growth
loop::print $lags $im_first $im_last $growth $env(SIGNOFF_VDDB)

# sense node kick as the sense switch closes
measure::figure vsn_peak_mv [expr {1e3 * [measure::peak $time [measure::column $table v(xana.xcore.vsn)] $armed [lindex $time end]]}]
