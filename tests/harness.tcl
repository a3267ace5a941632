# shared counters and checks of the known-answer tests

set passed 0
set failed 0
set pi [expr {acos(-1)}]

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc near {name got expected tolerance} {
    set ok [expr {[string is double -strict $got] && abs($got - $expected) <= $tolerance}]
    report $name $ok "got $got, expected $expected within $tolerance"
}

proc fails {name script pattern} {
    set caught [catch {uplevel 1 $script} message]
    report $name [expr {$caught && [string match $pattern $message]}] "expected an error matching '$pattern', got '$message'"
}

proc sampled {function start stop step} {
    set times {}
    set values {}
    for {set index 0} {$start + $index * $step <= $stop + 1e-18} {incr index} {
        set t [expr {$start + $index * $step}]
        lappend times $t
        lappend values [apply $function $t]
    }
    return [list $times $values]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
