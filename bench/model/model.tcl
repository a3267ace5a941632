# model testbench: the blocks on transistors at the corner, then the model from EN to past
# handover at 96 cycles

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench tcl characterise.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vddb $env(SIGNOFF_VDDB)
set period [crystal::loaded_period]

# block parameters
set parameters [dict create vdd $vdd vddb $vddb]
set parameters [dict merge $parameters [characterise::crystal]]
set bridge [characterise::bridge $root $folder $vdd $vddb]
set loop [characterise::loop $root $folder $vdd]
set parameters [dict merge $parameters $bridge [dict filter $loop key lag_pol force_delay]]
set parameters [dict merge $parameters [characterise::comparator $root $folder]]
set pierce [characterise::pierce $root $folder]
set parameters [dict merge $parameters $pierce [characterise::slicer $root $folder]]

# the load bank completes each pin to twice the load capacitance
dict set parameters c_bank [expr {2 * $crystal::load_c - $crystal::pad_c - [dict get $parameters c_leg]}]
characterise::write_parameters [file join $folder model_parameters.txt] $parameters

# model run
characterise::run_model $root $folder "+ncyc=96 +stop_us=10"
set run [characterise::model_results $folder 41]
set events [dict get $run events]
set cycles [dict get $run cycles]

# figures
set degrees [expr {360 / $period}]
measure::figure lag_pol_deg [expr {[dict get $loop lag_pol] * $degrees}]
measure::figure lag_first_deg [expr {[dict get $loop lag_first] * $degrees}]
measure::figure loop_missed [dict get $loop missed]
measure::figure force_delay_ns [expr {[dict get $loop force_delay] * 1e9}]
measure::figure rail_delay_ns [expr {[dict get $bridge rise_on_rail] * 1e9}]
measure::figure leg_pf [expr {[dict get $bridge c_leg] * 1e12}]
measure::figure bridge_gates_pj [expr {([dict get $bridge e_gates_code64] + [dict get $bridge e_stepwise_full]) * 1e12}]
measure::figure pierce_rneg_ohm [dict get $pierce rneg_small]
measure::figure pierce_limit_ua [expr {1e6 * [model::falls_to \
    [list 0 [dict get $pierce im_a] [dict get $pierce im_b] [dict get $pierce im_c]] \
    [list [dict get $pierce rneg_small] [dict get $pierce rneg_a] [dict get $pierce rneg_b] [dict get $pierce rneg_c]] \
    $crystal::motional_r]}]
measure::figure slicer_threshold_mv [expr {[dict get $parameters slicer_threshold] * 1e3}]

measure::figure handover_us [dict get $run handover_us]
measure::figure im_handover_ua [dict get $run im_handover_ua]
measure::figure energy_vddb_nj [expr {[model::event $events energy_vddb] * 1e9}]
measure::figure energy_vdd_nj [expr {[model::event $events energy_vdd] * 1e9}]
measure::figure energy_sequencer_nj [expr {[model::event $events energy_sequencer] * 1e9}]
measure::figure energy_nj [dict get $run energy_nj]
foreach buffer {vb1 vb2 vb3} {
    measure::figure ${buffer}_c40_v [lindex [measure::column $cycles $buffer] 40]
}
measure::figure valid_us [expr {[characterise::model_valid_time $run $period] * 1e6}]
