# model testbench: the blocks on transistors at the corner, then the model from EN to past
# handover at 96 cycles

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench tcl characterise.tcl]

set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set vddb $env(SIGNOFF_VDDB)
set period [crystal::loaded_period]
set degrees [expr {360 / $period}]

# block parameters
set parameters [characterise::parameters $root $folder $corner $vdd $vddb]
characterise::write_parameters [file join $folder model_parameters.txt] [characterise::model_parameters $parameters]
set loop [dict get $parameters loop]

# the latency fitted at code 32, checked on the loop testbench at code 16
set check [characterise::loop $root $folder $vdd [dict get $parameters trip_level] 16]

# block figures, printed ahead of the run so that they stand when the model cannot run
measure::figure trip_level_mv [expr {[dict get $parameters trip_level] * 1e3}]
measure::figure latency_ns [expr {[dict get $loop latency] * 1e9}]
measure::figure latency_spread_ns [expr {[dict get $loop latency_spread] * 1e9}]
measure::figure latency_code16_ns [expr {[dict get $check latency] * 1e9}]
measure::figure latency_check_deg [expr {([dict get $loop latency] - [dict get $check latency]) * $degrees}]
measure::figure lag_mean_deg [expr {[dict get $loop lag_mean] * $degrees}]
measure::figure lag_first_deg [expr {[dict get $loop lag_first] * $degrees}]
measure::figure loop_missed [dict get $loop missed]
measure::figure force_delay_ns [expr {[dict get $loop force_delay] * 1e9}]
measure::figure rail_delay_ns [expr {[dict get $parameters rise_on_rail] * 1e9}]
measure::figure leg_pf [expr {[dict get $parameters c_leg] * 1e12}]
measure::figure bridge_gates_pj [expr {([dict get $parameters e_gates_code64] + [dict get $parameters e_stepwise_full]) * 1e12}]
measure::figure pierce_rneg_ohm [dict get $parameters rneg_small]
measure::figure pierce_limit_ua [expr {1e6 * [model::falls_to \
    [list 0 [dict get $parameters im_a] [dict get $parameters im_b] [dict get $parameters im_c]] \
    [list [dict get $parameters rneg_small] [dict get $parameters rneg_a] [dict get $parameters rneg_b] [dict get $parameters rneg_c]] \
    $crystal::motional_r]}]
measure::figure settle_mrad_s [expr {[dict get $parameters settle_rate] * 1e-6}]
measure::figure slicer_threshold_mv [expr {[dict get $parameters slicer_threshold] * 1e3}]
measure::figure slicer_swing_mv [expr {[dict get $parameters slicer_swing] * 1e3}]
measure::figure slicer_smallest_mv [expr {[dict get $parameters slicer_smallest] * 1e3}]

# model run
characterise::run_model $root $folder "+ncyc=96 +stop_us=10"
set run [characterise::model_results $folder 41]
set events [dict get $run events]
set cycles [dict get $run cycles]

measure::figure handover_us [dict get $run handover_us]
measure::figure im_handover_ua [dict get $run im_handover_ua]
measure::figure offset_release_mv [expr {[model::event $events offset_release] * 1e3}]
measure::figure energy_vddb_nj [expr {[model::event $events energy_vddb] * 1e9}]
measure::figure energy_vdd_nj [expr {[model::event $events energy_vdd] * 1e9}]
measure::figure energy_sequencer_nj [expr {[model::event $events energy_sequencer] * 1e9}]
measure::figure energy_nj [dict get $run energy_nj]
foreach buffer {vb1 vb2 vb3} {
    measure::figure ${buffer}_c40_v [lindex [measure::column $cycles $buffer] 40]
}
set valid [characterise::model_valid_time $run $period]
measure::figure valid_after_handover_us [expr {($valid + [dict get $run enable] - [dict get $run handover]) * 1e6}]
measure::figure valid_us [expr {$valid * 1e6}]
