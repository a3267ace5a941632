# prints the CPU time (user and system) that the calling ngspice process has used so far, as
# "cpu_min = N". A deck's control section runs it through `shell tclsh $ROOT/bench/tcl/cpu_time.tcl`;
# the script walks up from its own process to the first ancestor named ngspice and reads that
# process's utime and stime from /proc. It fails if there is no such ancestor.

proc stat_of {process} {
    set channel [open /proc/$process/stat r]
    set line [read $channel]
    close $channel
    # the command name is in parentheses and may hold spaces; the numbered fields follow it
    set open [string first "(" $line]
    set close [string last ")" $line]
    if {$open < 0 || $close < $open} {
        error "unreadable /proc/$process/stat"
    }
    set name [string range $line [expr {$open + 1}] [expr {$close - 1}]]
    set fields [regexp -all -inline {\S+} [string range $line [expr {$close + 1}] end]]
    # fields from the state on: 0 state, 1 parent, 11 utime, 12 stime (in clock ticks)
    return [list $name [lindex $fields 1] [lindex $fields 11] [lindex $fields 12]]
}

set ticks [exec getconf CLK_TCK]
set process [pid]
while {1} {
    lassign [stat_of $process] name parent user system
    if {$name eq "ngspice"} {
        break
    }
    if {$parent <= 1} {
        error "no ngspice process above process [pid]"
    }
    set process $parent
}
puts [format "cpu_min = %.2f" [expr {($user + $system) / double($ticks) / 60.0}]]
