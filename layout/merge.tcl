# parallel mos fingers of an extracted subcircuit become one device of ng fingers with their
# summed width and junctions, which the kit's mos subcircuits also take as one for mismatch

# a length in um or an area in um2 from a spice value in m or m2
proc size {value power} {
    if {![regexp {^([0-9.eE+-]+)(f|p|n|u|m)?$} $value -> number unit]} {
        error "cannot read the size '$value'"
    }
    set exponent [dict get {"" 0 m -3 u -6 n -9 p -12 f -15} $unit]
    return [expr {$number * pow(10, $exponent + 6 * $power)}]
}

proc merge {lines} {
    set order {}
    foreach line $lines {
        if {![regexp -nocase {^x\S*\s} $line] || ![regexp {sg13_lv_[np]mos} $line]} {
            lappend order [list line $line]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name drain gate source bulk model
        set params [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $field -> key value]} {
                error "cannot read '$field' in: $line"
            }
            dict set params $key $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "no $key in: $line"
            }
        }
        if {[dict exists $params ng] || [dict exists $params m]} {
            error "already merged: $line"
        }

        # drain and source are interchangeable
        set ends [lsort [list $drain $source]]
        set rest [dict remove $params ad as pd ps w]
        set key [list {*}$ends $gate $bulk $model $rest [dict get $params w]]
        if {![info exists devices($key)]} {
            set devices($key) [dict create name $name drain $drain source $source gate $gate \
                bulk $bulk model $model rest $rest width [size [dict get $params w] 1] \
                fingers 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend order [list device $key]
        }
        set device $devices($key)
        dict incr device fingers
        set flip [expr {$drain ne [dict get $device drain]}]
        foreach {side other power} {ad as 2 as ad 2 pd ps 1 ps pd 1} {
            set field [expr {$flip ? $other : $side}]
            if {[dict exists $params $field]} {
                dict set device $side [expr {[dict get $device $side] + [size [dict get $params $field] $power]}]
            }
        }
        set devices($key) $device
    }

    set out {}
    foreach entry $order {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend out $value
            continue
        }
        set device $devices($value)
        set fingers [dict get $device fingers]
        set width [expr {[dict get $device width] * $fingers}]
        set line [format "%s %s %s %s %s %s" [dict get $device name] [dict get $device drain] \
            [dict get $device gate] [dict get $device source] [dict get $device bulk] [dict get $device model]]
        append line [format " w=%.6gu ng=%d" $width $fingers]
        foreach side {ad as} {
            append line [format " %s=%.6gp" $side [dict get $device $side]]
        }
        foreach side {pd ps} {
            append line [format " %s=%.6gu" $side [dict get $device $side]]
        }
        dict for {key parameter} [dict get $device rest] {
            append line " $key=$parameter"
        }
        lappend out $line
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv source target
    set channel [open $source]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$source holds no netlist"
    }
    set channel [open $target w]
    puts $channel "* $source with its parallel fingers merged by layout/merge.tcl"
    puts $channel [join [merge $lines] \n]
    close $channel
}
