# figures of the start-up from EN to PARK, from handoff.dat in the run folder: the drive edges
# from ARM to PARK, the share of them that came from a decision, and the timeouts among them

source [file join [file dirname [info script]] .. tcl loop.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) handoff.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2}]
set time [measure::column $table time]

set armed [lindex [measure::crossings $time [measure::column $table v(xhq.arm)] $half rise] 0]
set parked [lindex [measure::crossings $time [measure::column $table v(xhq.park)] $half rise] 0]
if {$armed eq {} || $parked eq {}} {
    error "no ARM or no PARK in the run"
}

# ARM rises with the last forced edge, the first one in the window, which is not counted
lassign [loop::decided $time [measure::column $table v(xhq.pol)] [measure::column $table v(xhq.dec)] \
    [measure::column $table v(xhq.force)] $half $armed $parked] decided edges
measure::figure arm_us [expr {$armed * 1e6}]
measure::figure drive_edges $edges
measure::figure decided_pct [expr {100.0 * $decided / $edges}]
set forced [measure::crossings $time [measure::column $table v(probe)] $half rise $armed]
measure::figure timeouts [llength [lmap t $forced {expr {$t < $parked ? $t : [continue]}}]]
