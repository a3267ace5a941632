# the startup testbench's piece loop on a small deck: an aborted transient must fail at once

set root [file normalize [file join [file dirname [info script]] ..]]
set case [file join $root tests cases stall stall.sp]

proc run_deck {path} {
    set caught [catch {exec ngspice -b $path 2>@1} output]
    return [list $caught $output]
}

# aborted at 2.6 us
lassign [run_deck $case] caught output
report stall_fails $caught "ngspice exited 0 after the aborted transient"
report stall_says_where [string match "*stopped at 2.6E-06 and did not advance*" $output] "no 'did not advance' message at 2.6 us"
report stall_keeps_simulator_message [string match "*Timestep too small*" $output] "the simulator's own message is missing"

# the same deck without the fault runs its 52 pieces to the end
set folder [file join $root build tests]
file mkdir $folder
set channel [open $case]
set text [read $channel]
close $channel
if {![regsub {time > 2\.6u} $text {time > 99u} text]} {
    error "the stall case no longer holds its fault"
}
regsub -all {\.\./\.\./\.\./bench} $text [file join $root bench] text
write_file [file join $folder clean.sp] $text
lassign [run_deck [file join $folder clean.sp]] caught output
report clean_passes [expr {!$caught}] "ngspice failed on the clean deck: [string range $output end-300 end]"
report clean_reaches_end [string match "*transient ended at 5.05*" $output] "the clean deck did not run to 5.05 us"
