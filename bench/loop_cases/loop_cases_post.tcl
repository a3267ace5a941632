# figures of a loop case run with the sequencer, from loop_cases.dat in the run folder; the
# argument decided adds the share of drive edges that came from a decision

source [file join [file dirname [info script]] .. tcl loop.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) loop_cases.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2}]
set time [measure::column $table time]
set period [crystal::loaded_period]

# the preset's first half period is left out, since its forced edge starts the run
set current [measure::column $table i(vim)]
set difference [lmap p [measure::column $table v(xp)] n [measure::column $table v(xn)] {expr {$p - $n}}]
set lags [loop::lags $time $current $difference [expr {$period / 2}]]
if {[llength $lags] < 16} {
    error "only [llength $lags] transitions"
}
lassign [loop::growth $time $current [expr {$period / 2}]] im_first im_last growth
loop::print $lags $im_first $im_last $growth $env(SIGNOFF_VDDB)

# transitions that a timeout made
measure::figure timeouts [llength [measure::crossings $time [measure::column $table v(probe)] $half rise]]

if {"decided" in $argv} {
    lassign [loop::decided $time [measure::column $table v(xhq.pol)] [measure::column $table v(xhq.dec)] \
        [measure::column $table v(xhq.force)] $half] decided edges
    measure::figure drive_edges $edges
    measure::figure decided_pct [expr {100.0 * $decided / $edges}]
}
