# the handover testbench's starting state from the model's, two clocks after the synchronised
# pol edge of drive cycle 93

namespace eval initial_state {
    namespace export *
}

# pins, buffers, motional current and the current through rm that charges the motional
# capacitor to the model's voltage in the operating point
proc initial_state::write {path state motional_r} {
    foreach name {im vcm vp vn vb1 vb2 vb3 pol armed seen} {
        set $name [model::event $state $name]
    }
    if {$pol != 1} {
        error "pol is $pol at the model's starting state, where the sequencer's preset holds it high"
    }
    set charge [expr {($vp - $vn - $vcm) / $motional_r}]
    set channel [open $path w]
    puts $channel "* model state at [format %.4f [expr {[model::event $state time] * 1e6}]] us"
    puts $channel [format ".param im_start=%.6e charge_start=%.6e" $im $charge]
    puts $channel [format ".param xp_start=%.5f xn_start=%.5f" $vp $vn]
    puts $channel [format ".param b1_start=%.5f b2_start=%.5f b3_start=%.5f" $vb1 $vb2 $vb3]
    puts $channel [format ".param armed_start=%d seen_start=%d" $armed $seen]
    close $channel
}

# CPU time of this process and of the runs it waited for
proc initial_state::cpu_minutes {} {
    set channel [open /proc/[pid]/stat r]
    set line [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $line [expr {[string last ")" $line] + 1}] end]]
    set ticks [tcl::mathop::+ {*}[lrange $fields 11 14]]
    return [expr {$ticks / double([exec getconf CLK_TCK]) / 60.0}]
}
