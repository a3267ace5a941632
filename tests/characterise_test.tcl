# known-answer tests of the comparator, slicer and handover-state figures of the model's
# characterisation

source [file join [file dirname [info script]] .. bench tcl characterise.tcl]
source [file join [file dirname [info script]] .. bench handover initial_state.tcl]

# median of unequal values, both orders
near median_odd [model::median {3.0 1.0 2.0}] 2.0 0
near median_odd_reversed [model::median {1.0 2.0 3.0}] 2.0 0
near median_even [model::median {4.0 1.0 3.0 2.0}] 2.5 0
fails median_empty {model::median {}} "*no values*"

# clock grid from 0.525 ns every 2 ns
near next_edge_between [model::next_edge 1.0e-9 0.525e-9 2e-9] 2.525e-9 1e-18
near next_edge_on [model::next_edge 2.525e-9 0.525e-9 2e-9] 2.525e-9 1e-18

# latency from the edge after the nearest trip crossing; a toggle before that edge reads negative
near latency_after [model::latency 10.0e-9 {6.0e-9 40e-9} 0.525e-9 2e-9] 3.475e-9 1e-18
near latency_before [model::latency 6.2e-9 {6.0e-9 40e-9} 0.525e-9 2e-9] -0.325e-9 1e-18
fails latency_no_trips {model::latency 6.2e-9 {} 0.525e-9 2e-9} "*no reference*"

# smallest swing: a failure above a passing swing ends the ladder, in any order
near smallest_swing_descending [model::smallest_swing {{0.08 0} {0.06 0} {0.04 2} {0.03 0}}] 0.06 0
near smallest_swing_ascending [model::smallest_swing {{0.03 0} {0.04 2} {0.06 0} {0.08 0}}] 0.06 0
near smallest_swing_all [model::smallest_swing {{0.02 0} {0.08 0}}] 0.02 0
fails smallest_swing_largest_fails {model::smallest_swing {{0.08 1} {0.06 0}}} "*even at the largest*"
fails smallest_swing_garbled {model::smallest_swing {{0.08 x}}} "*unreadable*"

# loop: a motional current of 100 uA and toggles 2.5 ns after the first clock edge that finds
# the sensed current below a 5 mV trip level at code 32 (66.7 uA); pol rises after the
# current rises, so the sensed current is its negative before a rising pol
set period 31.29e-9
set omega [expr {2 * $pi / $period}]
set level [expr {5e-3 * 32 / 2400.0}]
set early [expr {asin($level / 100e-6) / $omega}]
set toggles {}
for {set k 1} {$k <= 6} {incr k} {
    lappend toggles [list [expr {[model::next_edge [expr {$k * $period - $early}] 0.525e-9 2e-9] + 2.5e-9}] 1]
    lappend toggles [list [expr {[model::next_edge [expr {($k + 0.5) * $period - $early}] 0.525e-9 2e-9] + 2.5e-9}] 0]
}
proc pol_at {t toggles} {
    set level 0
    foreach toggle $toggles {
        if {[lindex $toggle 0] <= $t} {
            set level [lindex $toggle 1]
        }
    }
    return [expr {1.2 * $level}]
}
set table [dict create time {} i(vim) {} v(pol) {} v(arm) {}]
for {set index 0} {$index <= 22000} {incr index} {
    set t [expr {$index * 10e-12}]
    dict lappend table time $t
    dict lappend table i(vim) [expr {100e-6 * sin($omega * $t)}]
    dict lappend table v(pol) [pol_at $t $toggles]
    dict lappend table v(arm) [expr {$t > 20e-9 ? 1.2 : 0.0}]
}
set loop [characterise::loop_figures $table 1.2 5e-3 32]
near loop_latency [dict get $loop latency] 2.5e-9 20e-12
near loop_latency_spread [dict get $loop latency_spread] 0 20e-12
set table_swapped [dict replace $table i(vim) [lmap i [dict get $table i(vim)] {expr {-$i}}]]
set swapped [characterise::loop_figures $table_swapped 1.2 5e-3 32]
report loop_swapped_current [expr {abs([dict get $swapped latency] - 2.5e-9) > 1e-9}] "latency [dict get $swapped latency] with the current reversed"
set halved [characterise::loop_figures $table 1.2 2.5e-3 32]
report loop_trip_halved [expr {abs([dict get $halved latency] - 2.5e-9) > 0.3e-9}] "latency [dict get $halved latency] at half the trip level"
fails loop_no_arm {characterise::loop_figures [dict remove $table v(arm)] 1.2 5e-3 32} "*no vector v(arm)*"
set still [dict replace $table v(arm) [lrepeat [llength [dict get $table time]] 0.0]]
fails loop_arm_low {characterise::loop_figures $still 1.2 5e-3 32} "*arm never rose*"

# slicer ladder: clean edges from the 18 mV source up, none below, on pins that swing twice
# the source amplitude
set swing_table [dict create time {}]
set sources {48 36 24 18 12 8}
for {set index 0} {$index <= 65000} {incr index} {
    set t [expr {$index * 10e-12}]
    dict lappend swing_table time $t
    set phase [expr {sin($omega * $t)}]
    foreach source $sources {
        dict lappend swing_table v(p$source) [expr {0.25 + $source * 1e-3 * $phase}]
        dict lappend swing_table v(n$source) [expr {0.25 - $source * 1e-3 * $phase}]
        dict lappend swing_table v(out$source) [expr {$source >= 18 ? 0.6 + 0.6 * tanh(20 * $phase) : 1.2}]
    }
}
set swings [characterise::slicer_swing $swing_table 1.2]
near slicer_swing_proven [dict get $swings slicer_swing] 96e-3 0.5e-3
near slicer_swing_smallest [dict get $swings slicer_smallest] 36e-3 0.2e-3
set stuck [dict replace $swing_table v(out48) [lrepeat [llength [dict get $swing_table time]] 1.2]]
fails slicer_swing_testbench_fails {characterise::slicer_swing $stuck 1.2} "*at the slicer testbench's own swing*"
fails slicer_swing_missing {characterise::slicer_swing [dict remove $swing_table v(out12)] 1.2} "*no vector v(out12)*"

# handover state: the charging current puts the model's capacitor voltage across cm
set folder [file join [pwd] build tests]
file mkdir $folder
set state [dict create time 2.9e-6 im 1.5e-4 vcm -120.0 vp 1.2 vn 0.0 vb1 0.05 vb2 0.3 vb3 0.7 pol 1 armed 1 seen 1]
initial_state::write [file join $folder initial_state.spice] $state 50.0
set text [deck::read_text [file join $folder initial_state.spice]]
regexp {charge_start=(\S+)} $text -> charge
regexp {im_start=(\S+)} $text -> current
near state_charge $charge [expr {(1.2 + 120.0) / 50.0}] 1e-5
near state_current $current 1.5e-4 1e-9
fails state_pol_low {initial_state::write [file join $folder initial_state.spice] [dict replace $state pol 0] 50.0} "*pol is 0*"
fails state_missing {initial_state::write [file join $folder initial_state.spice] [dict remove $state vcm] 50.0} "*no event vcm*"
report state_armed [regexp {armed_start=1 seen_start=1} $text] "armed and seen not carried: $text"

# shared results: the first call runs its script, a second with the same inputs reads its result,
# a changed header runs again, a stale owner is cleared and a failure is passed on
set shared_root [file join [pwd] build tests shared]
file delete -force $shared_root
foreach path {bench/tcl bench/model bench/loop design model flow run} {
    file mkdir [file join $shared_root $path]
}
foreach path {bench/tcl/deck.tcl bench/model/bridge.sp design/core.spice bench/loop/loop.sp
              model/sequencer_energy.csv flow/sequencer_energy.tcl} {
    write_file [file join $shared_root $path] "$path\n"
}
set shared_folder [file join $shared_root run]
write_file [file join $shared_folder header.spice] ".temp 27\n"
write_file [file join $shared_folder cells.spice] "* The cells of bench model\n.subckt a\n.ends\n"
set shared_runs 0
proc shared_case {root folder} {
    return [characterise::shared $root $folder demo {
        incr ::shared_runs
        dict create figure 1.5
    }]
}
near shared_first [dict get [shared_case $shared_root $shared_folder] figure] 1.5 0
write_file [file join $shared_folder cells.spice] "* The cells of bench handover\n.subckt a\n.ends\n"
near shared_second [dict get [shared_case $shared_root $shared_folder] figure] 1.5 0
report shared_ran_once [expr {$shared_runs == 1}] "ran $shared_runs times"
report shared_noted [file exists [file join $shared_folder shared_demo.txt]] "no note of the shared run"
write_file [file join $shared_folder header.spice] ".temp 125\n"
set place [file join $shared_root build characterise demo-[characterise::input_key $shared_root $shared_folder]]
file mkdir $place
write_file [file join $place owner] "999999999 elsewhere\n"
shared_case $shared_root $shared_folder
report shared_stale_owner [expr {$shared_runs == 2}] "ran $shared_runs times"
write_file [file join $shared_folder header.spice] ".temp -40\n"
fails shared_failure {characterise::shared $shared_root $shared_folder demo {error "no deck"}} "no deck"
report shared_failure_released [expr {![file exists [file join $shared_root build characterise demo-[characterise::input_key $shared_root $shared_folder] owner]]}] "owner left behind"
file delete -force $shared_root

# the bridge testbench on the corner's header: netlist includes and the supply parameters give
# way to header.spice and cells.spice, the direct run stays and the table is renamed
set bridge_root [file join [pwd] build tests bridge]
file delete -force $bridge_root
file mkdir [file join $bridge_root bench bridge] [file join $bridge_root run]
write_file [file join $bridge_root bench bridge bridge.sp] [join {
    "bridge title"
    ".include ../../build/netlist/hq_bridge_leg.spice"
    ".model bridge_code_cosim d_cosim sim_args=\[\"\$ROOT/build/rtl/bridge_code.vvp\"\]"
    ".include ../common/cosim_delay.spice"
    ".param vdd=1.2 vddb=1.2"
    "* direct run"
    "xlegpd a b hq_bridge_leg"
    ""
    ".control"
    "wrdata bridge.dat v(pol) v(xpd)"
    ".endc"
} "\n"]
set bridge_text [deck::read_text [characterise::bridge_deck $bridge_root [file join $bridge_root run]]]
report bridge_deck_header [string match "bridge title\n.include header.spice\n.include cells.spice\n*" $bridge_text] $bridge_text
report bridge_deck_netlist [expr {![string match *build/netlist* $bridge_text] && ![string match *.param* $bridge_text]}] $bridge_text
report bridge_deck_direct [string match "*xlegpd a b hq_bridge_leg*" $bridge_text] $bridge_text
report bridge_deck_table [string match "*wrdata bridge_run.dat v(pol) v(xpd)*" $bridge_text] $bridge_text
report bridge_deck_cosim [string match {*sim_args=\["./bridge_code.vvp"\]*} $bridge_text] $bridge_text
write_file [file join $bridge_root bench bridge bridge.sp] "bridge title\n.control\n.endc\n"
fails bridge_deck_no_table {characterise::bridge_deck $bridge_root [file join $bridge_root run]} "*no longer writes bridge.dat*"
file delete -force $bridge_root
