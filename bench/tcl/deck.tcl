# ngspice and icarus runs for command testbenches, in the run folder $SIGNOFF_DIR

namespace eval deck {
    namespace export *
}

# copies a deck into the run folder with $ROOT filled in, runs ngspice on it and returns the
# log; any error, a too-small time step or a failed measure stops the testbench
proc deck::run {root folder source {name {}}} {
    if {$name eq {}} {
        set name [file rootname [file tail $source]]
    }
    set channel [open $source r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    set text [read_text $log]
    if {$status} {
        error "ngspice stopped on $name.sp: $message; see $log"
    }
    set trouble [problems $text]
    if {$trouble ne {}} {
        error "ngspice on $name.sp: [lindex $trouble 0]; see $log"
    }
    return $text
}

proc deck::read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# lines of an ngspice log that void its results
proc deck::problems {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\y|fatal\y)|timestep too small|simulation\(s\) aborted|failed!|no such vector|unable to open|undefined parameter} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# values printed as 'name = number'; a name printed twice keeps its last value
proc deck::values {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set result [string tolower $name] $value
            }
        }
    }
    return $result
}

proc deck::value {values name} {
    if {![dict exists $values $name]} {
        error "no value $name in the run"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name is not a number: $value"
    }
    return $value
}
