# agreement testbench: bridge energy over 64 drive cycles, four steps, on transistors (the
# bridge testbench's four-step run, shared with it) and in the model characterised at the same
# corner

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench tcl characterise.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vddb $env(SIGNOFF_VDDB)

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

# transistors, the four-step half of the bridge testbench's run
set table [measure::read_table [characterise::bridge_run $root $folder]]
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
