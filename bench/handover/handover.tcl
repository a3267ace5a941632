# handover testbench: the model characterised and run at the corner, then the whole circuit on
# transistors from the model's state four drive cycles before handover

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench tcl characterise.tcl]
source [file join $root bench handover initial_state.tcl]

set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set vddb $env(SIGNOFF_VDDB)
set period [crystal::loaded_period]

# model
set parameters [characterise::parameters $root $folder $corner $vdd $vddb]
characterise::write_parameters [file join $folder model_parameters.txt] [characterise::model_parameters $parameters]
characterise::run_model $root $folder "+ncyc=96 +stop_us=10"
set run [characterise::model_results $folder 41]
set start [model::read_events [file join $folder model_start.dat]]
initial_state::write [file join $folder initial_state.spice] $start $crystal::motional_r

# transistors
set log [deck::run $root $folder [file join $root bench handover handover.sp]]
measure::figure deck_cpu_min [deck::value [deck::values $log] cpu_min]
measure::figure cpu_min [initial_state::cpu_minutes]

# a model without a valid clock fails the comparison only, after the transistors' figures
set start_from_en [expr {[model::event $start time] - [dict get $run enable]}]
set model_offset [model::event [dict get $run events] offset_release]
set model_valid_status [catch {characterise::model_valid_time $run $period} model_valid]
source [file join $root bench handover handover_post.tcl]
