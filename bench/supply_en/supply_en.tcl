# calibration code after a supply ramp against the code with the supplies up

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench tcl deck.tcl]
source [file join $root bench tcl measure.tcl]

set folder $env(SIGNOFF_DIR)
set template [deck::read_text [file join $root bench supply_en supply_en.sp]]

# the sequencer's icarus run cannot be started twice in one ngspice process, so each case is its
# own deck
proc write_case {folder template ramp} {
    global env
    set text $template
    if {![regsub {\n\.param ramp=1 } $text "\n.param ramp=$ramp " text]} {
        error "supply_en.sp has no '.param ramp=1' line"
    }
    if {[info exists env(SIGNOFF_AFTER)]} {
        if {![regsub {( after=)\S+} $text "\\1$env(SIGNOFF_AFTER)" text]} {
            error "supply_en.sp has no after parameter"
        }
    }
    set name [expr {$ramp ? "supply_en_ramp" : "supply_en_up"}]
    set path [file join $folder $name.source.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set cpu 0.0
foreach {case ramp} {up 0 ramp 1} {
    set source [write_case $folder $template $ramp]
    set values [deck::values [deck::run $root $folder $source supply_en_$case]]
    set code($case) [deck::value $values code]
    set cal_ns($case) [deck::value $values cal_ns]
    foreach name {ref_en_mv von_en_mv ref_end_mv von_end_mv} {
        measure::figure ${name}_$case [deck::value $values $name]
    }
    set cpu [expr {$cpu + [deck::value $values cpu_min]}]
    if {$ramp} {
        set after_us [deck::value $values after_us]
        set en_us [deck::value $values en_us]
    }
}

# a calibration that did not run its seven bits in about 110 ns has no code to compare
foreach case {up ramp} {
    if {$cal_ns($case) < 80 || $cal_ns($case) > 140} {
        error "calibration of the $case case took $cal_ns($case) ns"
    }
}

measure::figure after_us $after_us
measure::figure en_us $en_us
measure::figure cal_ns_up $cal_ns(up)
measure::figure cal_ns_ramp $cal_ns(ramp)
measure::figure code_up $code(up)
measure::figure code_ramp $code(ramp)
measure::figure code_error [expr {abs($code(ramp) - $code(up))}]
measure::figure cpu_min $cpu
