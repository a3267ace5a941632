# known-answer tests of bench/tcl/model.tcl and the log readers of bench/tcl/deck.tcl

source [file join [file dirname [info script]] .. bench tcl measure.tcl]
source [file join [file dirname [info script]] .. bench tcl model.tcl]
source [file join [file dirname [info script]] .. bench tcl deck.tcl]

# averages
near mean_four [model::mean {1 2 3 4}] 2.5 1e-12
fails mean_empty {model::mean {}} "*no values*"

# supply energy: a source that delivers 1 mA shows -1 mA
lassign [sampled {t {expr {-1e-3}}} 0 3e-6 1e-9] times currents
near supply_energy [model::supply_energy $times 1.2 $currents 0 1e-6] 1.2e-9 1e-15
near energy_per_cycle [model::energy_per_cycle $times 1.2 $currents {0 1e-6 2e-6 3e-6}] 1.2e-9 1e-15
fails energy_per_cycle_one_start {model::energy_per_cycle $times 1.2 $currents {0}} "*fewer than two*"
lassign [sampled {t {expr {$t < 1e-6 ? -2e-3 : 0.0}}} 0 2e-6 1e-10] times currents
near energy_per_cycle_uneven [model::energy_per_cycle $times 1.2 $currents {0 1e-6 2e-6}] 1.2e-9 2e-13

# switch window: a current pulse with 0.1 ns ramps, at a tenth of its peak
set pulse {t {expr {$t < 1e-9 ? 0.0 : $t < 1.1e-9 ? ($t - 1e-9) * 1e7 : $t < 2e-9 ? 1e-3 : $t < 2.1e-9 ? (2.1e-9 - $t) * 1e7 : 0.0}}}
lassign [sampled $pulse 0 3e-9 1e-12] times currents
lassign [model::switch_window $times $currents 0 3e-9 0.1] on off
near switch_window_on $on 1.01e-9 1e-15
near switch_window_off $off 2.09e-9 1e-15
set negative [lmap i $currents {expr {-$i}}]
near switch_window_negative [lindex [model::switch_window $times $negative 0 3e-9 0.1] 0] 1.01e-9 1e-15
fails switch_window_none {model::switch_window $times [lrepeat [llength $times] 0.0] 0 3e-9 0.1} "*no switch current*"
fails switch_window_already_on {model::switch_window $times $currents 1.5e-9 3e-9 0.1} "*already on*"

# conductance over a window: a pin charged through 20 mS towards 0.6 V, and one discharged
# through it to ground
set tau 0.2e-9
lassign [sampled [list t "expr {0.6 * (1 - exp(-\$t / $tau))}"] 0 1e-9 1e-13] times pin
set source [lrepeat [llength $times] 0.6]
set currents [lmap v $pin {expr {0.02 * (0.6 - $v)}}]
near window_conductance_rise [model::window_conductance $times $currents $pin $source 0.1e-9 0.6e-9] 0.02 1e-9
lassign [sampled [list t "expr {1.2 * exp(-\$t / $tau)}"] 0 1e-9 1e-13] times pin
set ground [lrepeat [llength $times] 0.0]
set currents [lmap v $pin {expr {-0.02 * $v}}]
near window_conductance_fall [model::window_conductance $times $currents $pin $ground 0 0.5e-9] 0.02 1e-9
fails window_conductance_away {model::window_conductance $times [lmap i $currents {expr {-$i}}] $pin $ground 0 0.5e-9} "*no charge*"

# pin capacitance from the pull-up charge
near pin_capacitance [model::pin_capacitance [expr {4e-12 * 1.1 + 1.5e-12}] 1.1 -1.0 1.5e-12] 2.5e-12 1e-18
fails pin_capacitance_no_rise {model::pin_capacitance 1e-12 0.0 -1.0 1.5e-12} "*did not rise*"

# amplitude at which a falling resistance reaches the motional resistance
near falls_to_between [model::falls_to {0 0.3 1 3} {356 252 17.7 -49} 50] [expr {0.3 + 0.7 * 202.0 / 234.3}] 1e-9
near falls_to_first [model::falls_to {0 1} {100 0} 50] 0.5 1e-12
fails falls_to_never {model::falls_to {0 1 2} {300 200 100} 50} "*never falls*"

# events of a model run
set folder [file join [pwd] build tests]
file mkdir $folder
set path [file join $folder events.dat]
write_file $path "en 1.0e-08\nhandover 3.0e-06\nenergy_vdd 1.5e-09\n"
set events [model::read_events $path]
near event_handover [model::event $events handover] 3.0e-6 1e-18
fails event_missing {model::event $events im_handover} "*no event*"
write_file $path "en 1.0e-08\nhandover three\n"
fails events_garbled {model::read_events $path} "*unreadable*"

# valid clock: good periods before handover do not count, a bad one after it restarts the count
set period 31.28e-9
set edges {}
set t 0.0
foreach length {31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28} {
    set t [expr {$t + $length * 1e-9}]
    lappend edges $t
}
set handover [expr {$t + 1e-9}]
set t [expr {$t + 5e-9}]
lappend edges $t
foreach length {31.50 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28 31.28} {
    set t [expr {$t + $length * 1e-9}]
    lappend edges $t
}
near valid_time_after_handover [model::valid_time $edges 10e-9 $handover $period 500 10] [expr {[lindex $edges end] - 10e-9}] 1e-15
fails valid_time_too_few {model::valid_time [lrange $edges 0 end-1] 10e-9 $handover $period 500 10} "*no 10 consecutive*"

# ngspice logs
set log "Circuit: test\nWarning: redefinition of .subckt sg13g2_inv_1, ignored\ni_preamp = 4.8e-05\nnote = none\nrneg = 3.5e+02\n"
set values [deck::values $log]
near log_value [deck::value $values i_preamp] 4.8e-5 1e-18
near log_value_last [deck::value $values rneg] 350 1e-9
fails log_value_missing {deck::value $values i_bias} "*no value*"
fails log_value_nan {deck::value [dict create x nan] x} "*not a number*"
near log_clean [llength [deck::problems $log]] 0 0
near log_error [llength [deck::problems "$log\nError: unknown subckt: x1\n"]] 1 0
near log_timestep [llength [deck::problems "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n"]] 1 0
near log_failed_measure [llength [deck::problems "meas tran up when v(out)=0.6 rise=1 failed!\n"]] 1 0

# slicer edges of a model run, none at all being a valid answer
write_file $path "time\n1.0e-06\n1.03128e-06\n"
near edges_two [llength [model::read_edges $path]] 2 0
near edges_second [lindex [model::read_edges $path] 1] 1.03128e-06 1e-18
write_file $path "time\n"
near edges_none [llength [model::read_edges $path]] 0 0
write_file $path "time\n1.0e-06 x\n"
fails edges_garbled {model::read_edges $path} "*unreadable*"
write_file $path "1.0e-06\n"
fails edges_no_header {model::read_edges $path} "*no header*"
