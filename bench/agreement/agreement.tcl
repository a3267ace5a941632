# agreement testbench: bridge energy over 64 drive cycles, four steps, on transistors (the
# bridge testbench's four-step run) and in the model characterised at the same corner

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench tcl characterise.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vddb $env(SIGNOFF_VDDB)

# the bridge testbench without its direct run, on the corner's header and netlist
proc four_step_deck {root folder} {
    set cosim [file join $root build rtl bridge_code.vvp]
    if {![file exists $cosim]} {
        error "no $cosim: run make rtl first"
    }
    file delete [file join $folder bridge_code.vvp]
    file link -symbolic [file join $folder bridge_code.vvp] $cosim

    set lines [split [deck::read_text [file join $root bench bridge bridge.sp]] "\n"]
    set joined {}
    foreach line $lines {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set result [list [lindex $joined 0] ".include header.spice" ".include cells.spice"]
    set direct 0
    foreach line [lrange $joined 1 end] {
        if {[string match "\\* direct run*" $line]} {
            set direct 1
        }
        if {$direct} {
            if {[string trim $line] eq {}} {
                set direct 0
            }
            continue
        }
        set first [lindex [split [string trim $line]] 0]
        if {$first in {vddpd vddbd vddsd}} continue
        if {[regexp {^\.include .*build/netlist/} $line] || [regexp {^\.param vdd=} $line]} continue
        if {$first in {.ic save wrdata}} {
            set kept [lmap word [regexp -all -inline {\S+} $line] {
                expr {[regexp {^[vi]\((b[123]d|xpd|xnd|vimd|vdd[pbs]d)\)} $word] ? [continue] : $word}
            }]
            set line [join $kept " "]
        }
        lappend result [string map [list {$ROOT/build/rtl/bridge_code.vvp} ./bridge_code.vvp \
            ../common/cosim_delay.spice [file join $root bench common cosim_delay.spice]] $line]
    }
    set path [file join $folder bridge_four_step.sp]
    set channel [open $path w]
    puts $channel [join $result "\n"]
    close $channel
    return $path
}

# model
set parameters [dict merge [dict create vdd $vdd vddb $vddb] [characterise::crystal] \
                    [characterise::bridge $root $folder $vdd $vddb]]
dict set parameters c_bank [expr {2 * $crystal::load_c - $crystal::pad_c - [dict get $parameters c_leg]}]
characterise::write_parameters [file join $folder model_parameters.txt] $parameters
characterise::run_model $root $folder "+bridge +stop_us=2.04 +step_ps=2"
set cycles [measure::read_table [file join $folder model_cycles.dat]]
set energy [measure::column $cycles e_bridge]
if {[llength $energy] < 65} {
    error "the model ran only [llength $energy] drive cycles"
}
set model_energy [expr {[lindex $energy 64] - [lindex $energy 0]}]

# transistors
deck::run $root $folder [four_step_deck $root $folder]
set table [measure::read_table [file join $folder bridge.dat]]
set time [measure::column $table time]
set starts [measure::crossings $time [measure::column $table v(pol)] [expr {$vdd / 2}] rise]
if {[llength $starts] < 65} {
    error "only [llength $starts] drive cycles in the transistor run"
}
set transistor_energy 0.0
foreach supply {vddps vddbs vddss} {
    set transistor_energy [expr {$transistor_energy + [model::supply_energy $time $vddb [measure::column $table i($supply)] [lindex $starts 0] [lindex $starts 64]]}]
}

set difference [expr {100 * ($model_energy - $transistor_energy) / $transistor_energy}]
measure::figure transistor_nj [expr {$transistor_energy * 1e9}]
measure::figure model_nj [expr {$model_energy * 1e9}]
measure::figure model_vb1_c40_v [lindex [measure::column $cycles vb1] 40]
measure::figure model_vb2_c40_v [lindex [measure::column $cycles vb2] 40]
measure::figure model_vb3_c40_v [lindex [measure::column $cycles vb3] 40]
foreach buffer {b1 b2 b3} {
    measure::figure transistor_v${buffer}_c40_v [measure::at $time [measure::column $table v(${buffer}s)] [lindex $starts 40]]
}
measure::figure bridge_difference_pct $difference
measure::figure bridge_error_pct [expr {abs($difference)}]
