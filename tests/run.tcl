#!/usr/bin/env tclsh
# runs every known-answer test file in one interpreter and prints the totals

set here [file dirname [info script]]
source [file join $here harness.tcl]
foreach file [lsort [glob -directory $here *_test.tcl]] {
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
