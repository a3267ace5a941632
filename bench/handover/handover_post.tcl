# figures of the handover run, from handover.dat in the run folder; the command bench sets
# start_from_en (the model's time from EN to the run's start), model_offset (its mean pin
# difference over the first period after release), and model_valid (from EN) with
# model_valid_status, which is not zero where the model gave no valid clock

set table [measure::read_table [file join $env(SIGNOFF_DIR) handover.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2}]
set time [measure::column $table time]
set period [crystal::loaded_period]

set handover [lindex [measure::crossings $time [measure::column $table v(xhq.park)] $half rise] 0]
if {$handover eq {}} {
    error "no handover in the run"
}
set release [lindex [measure::crossings $time [measure::column $table v(xhq.short)] $half fall $handover] 0]
if {$release eq {}} {
    error "short never opened after handover"
}

# motional current held by the pierce core
set current [measure::column $table i(vim)]
set im_handover [measure::amplitude $time $current [expr {$handover - $period}] $handover]
set im_after [measure::amplitude $time $current [expr {$handover + 16 * $period}] [expr {$handover + 17 * $period}]]
set im_release [measure::amplitude $time $current $release [expr {$release + $period}]]
set im_end [measure::amplitude $time $current [expr {[lindex $time end] - $period}] [lindex $time end]]

# differential pin offset over the first period after release
set difference [lmap p [measure::column $table v(xp)] n [measure::column $table v(xn)] {expr {$p - $n}}]
set offset [measure::mean $time $difference $release [expr {$release + $period}]]

measure::figure start_us [expr {$start_from_en * 1e6}]
measure::figure im_ratio [expr {$im_after / $im_handover}]
measure::figure im_handover_ua [expr {$im_handover * 1e6}]
measure::figure im_growth [expr {$im_end / $im_release}]
measure::figure dc_error_mv [expr {abs($offset) * 1e3}]
measure::figure model_dc_error_mv [expr {abs($model_offset) * 1e3}]

# the smaller peak-to-peak swing of the two pins 16 periods after handover
set window [list [expr {$handover + 16 * $period}] [expr {$handover + 17 * $period}]]
set swing [expr {2 * min([measure::amplitude $time [measure::column $table v(xp)] {*}$window], [measure::amplitude $time [measure::column $table v(xn)] {*}$window])}]
measure::figure pin_swing_mv [expr {$swing * 1e3}]

# slicer periods, READY and the model's valid time; a figure that cannot be measured is left
# out with its reason, so its row fails as not measured while the figures above still stand
set edges [measure::crossings $time [measure::column $table v(clk_out)] $half rise $handover]
set ready [lindex [measure::crossings $time [measure::column $table v(ready)] $half rise] 0]
set steps {
    first {
        set first [measure::first_valid $edges $period 500 1]
        measure::figure first_valid_ns [expr {($first - $handover) * 1e9}]
    }
    valid {
        set valid [measure::first_valid $edges $period 500 10]
        set valid_from_en [expr {$start_from_en + $valid}]
        measure::figure valid_us [expr {$valid_from_en * 1e6}]
    }
    ready {
        if {![info exists valid]} {
            error "no valid clock to time READY against"
        }
        if {$ready eq {}} {
            error "READY never rose in the run"
        }
        measure::figure ready_margin_ns [expr {($ready - $valid) * 1e9}]
    }
    model {
        if {$model_valid_status} {
            error "the model gave no valid clock: $model_valid"
        }
        measure::figure model_valid_us [expr {$model_valid * 1e6}]
        if {![info exists valid]} {
            error "no valid clock on transistors to compare the model's with"
        }
        measure::figure valid_difference_pct [expr {100 * ($model_valid - $valid_from_en) / $valid_from_en}]
        measure::figure valid_error_pct [expr {100 * abs($model_valid - $valid_from_en) / $valid_from_en}]
    }
}
foreach {name script} $steps {
    if {[catch $script message]} {
        puts "not measured ($name): $message"
    }
}
