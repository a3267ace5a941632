# bridge testbench: the four-step and direct runs side by side over 64 drive cycles, on the
# corner's header and netlist; the agreement testbench reads the same run

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench tcl characterise.tcl]

set folder $env(SIGNOFF_DIR)
set table [measure::read_table [characterise::bridge_run $root $folder]]
set half [expr {$env(SIGNOFF_VDD) / 2}]
set time [measure::column $table time]
set supply [measure::column $table v(vddps)]

set cycles [measure::crossings $time [measure::column $table v(pol)] $half rise]
if {[llength $cycles] < 65} {
    error "only [llength $cycles] drive cycles in the run"
}
set start [lindex $cycles 0]
set stop [lindex $cycles 64]
set cycle40 [lindex $cycles 40]

proc drawn {table time supply source start stop} {
    set current [lmap i [measure::column $table i($source)] {expr {-$i}}]
    return [measure::energy $time $supply $current $start $stop]
}

proc crystal {table time pin_p pin_n meter start stop} {
    set voltage [lmap p [measure::column $table v($pin_p)] n [measure::column $table v($pin_n)] {expr {$p - $n}}]
    return [measure::energy $time $voltage [measure::column $table i($meter)] $start $stop]
}

foreach run {s d} name {step direct} {
    set pullup [drawn $table $time $supply vddp$run $start $stop]
    set gates [drawn $table $time $supply vddb$run $start $stop]
    set stepwise [drawn $table $time $supply vdds$run $start $stop]
    set motional [crystal $table $time xp$run xn$run vim$run $start $stop]
    set total($name) [expr {$pullup + $gates + $stepwise}]
    measure::figure ${name}_pins_nj [expr {($pullup - $motional) * 1e9}]
    measure::figure ${name}_crystal_nj [expr {$motional * 1e9}]
    measure::figure ${name}_gates_nj [expr {$gates * 1e9}]
    measure::figure ${name}_stepwise_nj [expr {$stepwise * 1e9}]
    measure::figure ${name}_total_nj [expr {$total($name) * 1e9}]
}

measure::figure energy_ratio [expr {$total(step) / $total(direct)}]
foreach buffer {b1 b2 b3} {
    measure::figure v${buffer}_c40_v [measure::at $time [measure::column $table v(${buffer}s)] $cycle40]
}
