# block parameters of the model from transistor runs at the corner, and the model's own run;
# every proc works in the run folder and returns or writes name-value pairs

namespace eval characterise {
    namespace export *
    variable here [file dirname [info script]]

    # the loop testbench's clock rises through mid-rail at 0.525 ns and every 2 ns after
    variable clock_first 0.525e-9
    variable clock_period 2e-9
    variable sense_unit 2400.0
}

source [file join $characterise::here measure.tcl]
source [file join $characterise::here crystal.tcl]
source [file join $characterise::here deck.tcl]
source [file join $characterise::here model.tcl]
source [file join $characterise::here .. .. flow sequencer_energy.tcl]

# bench crystal and board, as the testbenches and the model share them
proc characterise::crystal {} {
    return [dict create lm $::crystal::motional_l cm $::crystal::motional_c rm $::crystal::motional_r \
                c0 $::crystal::shunt_c c_pad $::crystal::pad_c c_buffer 137e-12]
}

# results that the model, handover and agreement testbenches share at one corner, because the
# characterisation takes about ten minutes of CPU. The first to ask runs it and the others wait.
# The key covers the corner's header, the netlists and every source the runs read, so a changed
# input never reuses an old result.
proc characterise::shared {root folder name script {sources {}}} {
    set place [file join $root build characterise $name-[input_key $root $folder $sources]]
    file mkdir $place
    set result [file join $place result]
    set owner [file join $place owner]
    set failed [file join $place failed]
    set asked [clock seconds]
    set ran 0
    while {![file exists $result]} {
        if {[claim $owner $folder]} {
            file delete $failed
            if {[catch {uplevel 1 $script} value options]} {
                write_text $failed "$folder: $value"
                file delete $owner
                return -options $options $value
            }
            write_text [file join $place folder] $folder
            write_text $result.[pid] $value
            file rename -force $result.[pid] $result
            file delete $owner
            set ran 1
            break
        }
        if {[file exists $failed] && [file mtime $failed] >= $asked} {
            error "the shared $name run failed in [deck::read_text $failed]"
        }
        after 5000
    }
    if {!$ran} {
        write_text [file join $folder shared_$name.txt] "run in [deck::read_text [file join $place folder]]\n"
    }
    return [deck::read_text $result]
}

# the owner's process id and run folder; an owner whose process has gone is cleared
proc characterise::claim {owner folder} {
    if {[file exists $owner]} {
        set process [lindex [deck::read_text $owner] 0]
        if {$process eq {} || [file exists /proc/$process]} {
            return 0
        }
        file delete $owner
    }
    if {[catch {open $owner {WRONLY CREAT EXCL}} channel]} {
        return 0
    }
    puts $channel "[pid] $folder"
    close $channel
    return 1
}

# the first line of cells.spice names the testbench, so it is left out of the key
proc characterise::input_key {root folder {more {}}} {
    set text [deck::read_text [file join $folder header.spice]]
    append text [join [lrange [split [deck::read_text [file join $folder cells.spice]] "\n"] 1 end] "\n"]
    set sources [concat [glob -directory [file join $root bench tcl] *.tcl] \
                     [glob -directory [file join $root bench model] *.sp] \
                     [glob -directory [file join $root design] *.spice] \
                     [list [file join $root bench loop loop.sp] [file join $root model sequencer_energy.csv] \
                          [file join $root flow sequencer_energy.tcl]] $more]
    foreach path [lsort $sources] {
        append text "\n$path\n" [deck::read_text $path]
    }
    return [lindex [exec md5sum << $text] 0]
}

proc characterise::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the bridge testbench's run of 64 drive cycles, four steps and direct side by side, which the
# bridge and agreement testbenches share; returns the path of its table
proc characterise::bridge_run {root folder} {
    set cosim [file join $root build rtl bridge_code.vvp]
    if {![file exists $cosim]} {
        error "no $cosim: run make rtl first"
    }
    set deck [file join $root bench bridge bridge.sp]
    set sources [list $deck $cosim [file join $root bench common cosim_delay.spice]]
    set kept [file join $root build characterise bridge_run-[input_key $root $folder $sources] bridge_run.dat]
    return [shared $root $folder bridge_run {
        file delete [file join $folder bridge_code.vvp]
        file link -symbolic [file join $folder bridge_code.vvp] $cosim
        deck::run $root $folder [bridge_deck $root $folder]
        file copy -force [file join $folder bridge_run.dat] $kept
        set kept
    } $sources]
}

# the bridge testbench on the corner's header and netlist
proc characterise::bridge_deck {root folder} {
    set text [deck::read_text [file join $root bench bridge bridge.sp]]
    set lines [split $text "\n"]
    set result [list [lindex $lines 0] ".include header.spice" ".include cells.spice"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include .*build/netlist/} $line] || [regexp {^\.param vdd=} $line]} continue
        set line [string map [list {$ROOT/build/rtl/bridge_code.vvp} ./bridge_code.vvp \
            ../common/cosim_delay.spice [file join $root bench common cosim_delay.spice]] $line]
        regsub {^wrdata bridge\.dat } $line {wrdata bridge_run.dat } line
        lappend result $line
    }
    if {[lsearch -regexp $result {^wrdata bridge_run\.dat }] < 0} {
        error "the bridge testbench no longer writes bridge.dat"
    }
    set path [file join $folder bridge_run.sp]
    write_text $path "[join $result "\n"]\n"
    return $path
}

# bridge legs, sense bank, buffers and phase generator: step timing, switch conductances, pin
# capacitance and energy per drive cycle, at two buffer states and codes
proc characterise::bridge {root folder vdd vddb} {
    return [shared $root $folder bridge {
        deck::run $root $folder [file join $root bench model bridge.sp]
        bridge_figures [measure::read_table [file join $folder bridge.dat]] $vdd $vddb
    }]
}

proc characterise::bridge_figures {table vdd vddb} {
    set time [measure::column $table time]
    set half [expr {$vdd / 2}]
    set c0 $::crystal::shunt_c
    set period [expr {2 * acos(-1) * sqrt($::crystal::motional_l * $::crystal::motional_c)}]

    # energy per cycle, the first cycle left out
    set result [dict create]
    foreach state {a b} {
        set starts [lrange [measure::crossings $time [measure::column $table v(pol$state)] $half rise] 1 end]
        if {[llength $starts] < 3} {
            error "state $state of the bridge run has only [llength $starts] whole drive cycles"
        }
        foreach supply {vddb vdds} {
            set energy($state,$supply) [model::energy_per_cycle $time $vddb [measure::column $table i(${supply}$state)] $starts]
        }
        set energy($state,logic) [model::energy_per_cycle $time $vdd [measure::column $table i(vlogic$state)] $starts]
    }
    dict set result e_gates_code1 $energy(a,vddb)
    dict set result e_gates_code64 $energy(b,vddb)
    dict set result e_stepwise_empty $energy(a,vdds)
    dict set result e_stepwise_full $energy(b,vdds)
    dict set result e_phase [model::mean [list $energy(a,logic) $energy(b,logic)]]

    # switch windows and conductances in state b, from each leg's buffer, pull-up and ground
    # currents: the rising pin steps through b1, b2, b3 and vddb, the falling pin through b3,
    # b2, b1 and vss, xp rising as pol rises and xn as it falls
    set pol [measure::column $table v(polb)]
    set count [llength $time]
    foreach leg {p n} {
        set pin($leg) [measure::column $table v(x${leg}b)]
        set source($leg,vddb) [lrepeat $count $vddb]
        set source($leg,vss) [lrepeat $count 0.0]
        set current($leg,vddb) [lmap i [measure::column $table i(vddp${leg}b)] {expr {-$i}}]
        set current($leg,vss) [lmap i [measure::column $table i(vgnd${leg}b)] {expr {-$i}}]
        foreach buffer {b1 b2 b3} {
            set source($leg,$buffer) [measure::column $table v(${buffer}b)]
            set current($leg,$buffer) [measure::column $table i(v${buffer}${leg})]
        }
    }
    set steps(rise) {b1 b2 b3 vddb}
    set steps(fall) {b3 b2 b1 vss}
    set capacitances {}
    foreach edge {rise fall} legs {{p n} {n p}} {
        lassign $legs rising falling
        foreach start [lrange [measure::crossings $time $pol $half $edge] 1 end] {
            set stop [expr {$start + $period / 2 - 1e-9}]
            if {$stop > [lindex $time end]} continue
            foreach direction {rise fall} leg [list $rising $falling] {
                set from $start
                foreach step $steps($direction) {
                    lassign [model::switch_window $time $current($leg,$step) $from $stop 0.1] on off
                    set from $off
                    set name [string map {vddb rail vss rail} $step]
                    lappend window($direction,$name,on) [expr {$on - $start}]
                    lappend window($direction,$name,off) [expr {$off - $start}]
                    lappend conductance($direction,$name) \
                        [model::window_conductance $time $current($leg,$step) $pin($leg) $source($leg,$step) $on $off]
                }
            }

            # pin capacitance from the pull-up's charge as the pin rises
            set on [lindex [model::switch_window $time $current($rising,vddb) $start $stop 0.1] 0]
            set charge [measure::integrate $time $current($rising,vddb) $on $stop]
            set rise [expr {[measure::at $time $pin($rising) $stop] - [measure::at $time $pin($rising) $on]}]
            set fall [expr {[measure::at $time $pin($falling) $stop] - [measure::at $time $pin($falling) $on]}]
            lappend capacitances [model::pin_capacitance $charge $rise $fall $c0]
        }
    }
    foreach direction {rise fall} {
        foreach name {b1 b2 b3 rail} {
            dict set result ${direction}_on_$name [model::mean $window($direction,$name,on)]
            if {$name ne "rail"} {
                dict set result ${direction}_off_$name [model::mean $window($direction,$name,off)]
            }
            dict set result g_${direction}_$name [model::mean $conductance($direction,$name)]
        }
    }
    dict set result c_leg [expr {[model::mean $capacitances] - $::crystal::pad_c}]
    set edges(rise) [measure::crossings $time $pol $half rise]
    dict set result b3_full [measure::at $time [measure::column $table v(b3b)] [lindex $edges(rise) 1]]
    return $result
}

# injection loop from a forced edge at a sense code: the comparator's latency from the clock
# edge that finds the sensed current below the trip level to the toggle of the drive flip-flop,
# and the delay of a forced edge
proc characterise::loop {root folder vdd trip {code 32}} {
    deck::run $root $folder [loop_deck $root $folder $code]
    return [loop_figures [measure::read_table [file join $folder loop_$code.dat]] $vdd $trip $code]
}

# the loop testbench itself, on the corner's header and netlist and cut to 220 ns, which holds the
# forced edge and the first self-timed cycles
proc characterise::loop_deck {root folder code} {
    set text [deck::read_text [file join $root bench loop loop.sp]]
    set substitutions [list \
        {\n\.param vdd=[^ ]+ vddb=[^ ]+ } "\n.include header.spice\n.include cells.spice\n.param " \
        { code=32 } " code=$code " \
        {\.\./\.\./design/} {$ROOT/design/} \
        {\ntran 100p [0-9]+n\n} "\ntran 100p 220n\n" \
        {\nwrdata loop\.dat } "\nwrdata loop_$code.dat "]
    foreach {pattern replacement} $substitutions {
        if {![regsub -all $pattern $text $replacement text]} {
            error "the loop testbench no longer matches '$pattern'"
        }
    }
    set path [file join $folder loop_$code.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc characterise::loop_figures {table vdd trip code} {
    variable clock_first
    variable clock_period
    variable sense_unit
    set time [measure::column $table time]
    set half [expr {$vdd / 2}]
    set period 31.29e-9
    set forced [expr {3 * $period / 8 + 25e-12}]

    set armed [lindex [measure::crossings $time [measure::column $table v(arm)] $half rise] 0]
    if {$armed eq {}} {
        error "arm never rose in the loop run"
    }
    set current [measure::column $table i(vim)]
    set pol [measure::column $table v(pol)]
    set first [lindex [measure::crossings $time $pol $half rise] 0]
    set toggles [lsort -real [concat [measure::crossings $time $pol $half rise $armed] [measure::crossings $time $pol $half fall $armed]]]
    if {[llength $toggles] < 6} {
        error "only [llength $toggles] self-timed toggles in the loop run"
    }

    # pol rises, and xp rises, after the motional current rises through zero, so the sensed
    # current before a rising pol is the negative of the motional current and before a falling
    # one the current itself; each toggle is signed against the nearest zero crossing of its own
    # direction, and timed from the first clock edge after the sensed current fell through the
    # trip level
    set level [expr {$trip * $code / $sense_unit}]
    set signed {}
    foreach {toggle_direction current_direction sign} {rise rise -1 fall fall 1} {
        set zeros [measure::crossings $time $current 0 $current_direction]
        set trips [measure::crossings $time $current [expr {$sign * $level}] $current_direction]
        foreach toggle [measure::crossings $time $pol $half $toggle_direction $armed] {
            lappend signed [list $toggle [lindex [measure::lags $zeros [list $toggle]] 0] \
                                [model::latency $toggle $trips $clock_first $clock_period]]
        }
    }
    set signed [lsort -real -index 0 $signed]

    # the first decision after the forced edge is the changeover, and is reported apart
    set lags [lmap entry [lrange $signed 1 end] {lindex $entry 1}]
    set latencies [lmap entry [lrange $signed 1 end] {lindex $entry 2}]
    set missed 0
    foreach a [lrange $toggles 0 end-1] b [lrange $toggles 1 end] {
        if {$b - $a > 0.75 * $period} {
            incr missed
        }
    }
    return [dict create latency [model::median $latencies] lag_mean [model::mean $lags] \
                latency_spread [expr {[measure::worst $latencies max] - [measure::worst $latencies min]}] \
                force_delay [expr {$first - $forced}] lag_first [lindex $signed 0 1] missed $missed \
                toggles [llength $toggles]]
}

# comparator and bias
# the trip level is measured at the zero code, 42, and again 24 codes above it for the dac's step
proc characterise::comparator {root folder} {
    set values [deck::values [deck::run $root $folder [file join $root bench model comparator.sp]]]
    set result [dict create]
    foreach name {i_preamp i_bias e_latch_clock e_clock_gate trip_level} {
        dict set result $name [deck::value $values $name]
    }
    set text [deck::read_text [file join $root bench model comparator.sp]]
    if {![regsub {\n\.param trim=42\n} $text "\n.param trim=66\n" text]} {
        error "the comparator deck no longer sets its trim code"
    }
    set source [file join $folder comparator_lead_source.sp]
    set channel [open $source w]
    puts -nonewline $channel $text
    close $channel
    set lead [deck::value [deck::values [deck::run $root $folder $source comparator_lead]] trip_level]
    dict set result dac_step [expr {($lead - [dict get $result trip_level]) / 24.0}]
    return $result
}

# sequencer: the routed netlist's energies per clock at the model corner's Liberty corner, from
# the table that make sequencer-energy writes
proc characterise::sequencer {root corner} {
    return [sequencer_energy::read_table [file join $root model sequencer_energy.csv] $root $corner]
}

# trim code that the loop testbench holds
proc characterise::loop_trim {root} {
    set text [deck::read_text [file join $root bench loop loop.sp]]
    if {![regexp {\n\.param trim=([0-9]+)\n} $text -> code]} {
        error "the loop testbench sets no trim code"
    }
    return $code
}

# pierce core: supply current, small-signal negative resistance, the same with the motional
# arm replaced by a sinusoidal current of 0.3, 1 and 3 ma, and the natural frequency of its bias
# loop once released
proc characterise::pierce {root folder} {
    set values [deck::values [deck::run $root $folder [file join $root bench model pierce.sp]]]
    set result [dict create im_a 0.3e-3 im_b 1e-3 im_c 3e-3]
    foreach name {i_pierce rneg_small rneg_a rneg_b rneg_c r_short settle_rate} {
        dict set result $name [deck::value $values $name]
    }
    return $result
}

# slicer: threshold and hysteresis from a slow triangle, and the swing on both pins that the
# slicer testbench proves (its own drive, 80 mV), with the smallest swing from which the slicer
# alone still gives one clean edge pair in every cycle, counted as the slicer testbench counts
proc characterise::slicer {root folder vdd} {
    set values [deck::values [deck::run $root $folder [file join $root bench model slicer.sp]]]
    set result [dict create i_slicer [deck::value $values i_slicer]]
    dict set result slicer_threshold [deck::value $values slicer_threshold]
    dict set result slicer_hysteresis [expr {abs([deck::value $values slicer_hysteresis])}]
    return [dict merge $result [slicer_swing [measure::read_table [file join $folder slicer_swing.dat]] $vdd]]
}

# the first four cycles are left out while the slicer's bias settles; the 48 mV source is the
# slicer testbench's own
proc characterise::slicer_swing {table vdd} {
    set time [measure::column $table time]
    set rows {}
    foreach source {48 36 24 18 12 8} {
        set p [measure::column $table v(p$source)]
        set n [measure::column $table v(n$source)]
        set input [lmap a $p b $n {expr {$a - $b}}]
        set windows [measure::crossings $time $input 0 rise 125e-9]
        if {[llength $windows] < 10} {
            error "only [llength $windows] input cycles from the $source mV source"
        }
        set start [lindex $windows 0]
        set stop [lindex $windows end]
        set swing [expr {2 * min([measure::amplitude $time $p $start $stop], [measure::amplitude $time $n $start $stop])}]
        set bad [measure::bad_cycles $time [measure::column $table v(out$source)] $windows [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
        lappend rows [list $swing $bad]
        if {$source == 48} {
            if {$bad > 0} {
                error "$bad bad slicer cycles at the slicer testbench's own swing"
            }
            set proven $swing
        }
    }
    return [dict create slicer_swing $proven slicer_smallest [model::smallest_swing $rows]]
}

# parameters of the model alone, without the loop's figures and the slicer's smallest swing
proc characterise::model_parameters {parameters} {
    return [dict remove $parameters loop slicer_smallest]
}

# the sense bank's unit resistance
proc characterise::core {} {
    variable sense_unit
    return [dict create sense_unit $sense_unit]
}

proc characterise::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

# compiles the model with the sequencer rtl and runs it in the folder
proc characterise::run_model {root folder arguments} {
    set image [file join $folder model.vvp]
    set sources [list [file join $root model hq_model_bench.sv] [file join $root model hq_model.sv] \
                     [file join $root rtl hq_sequencer.sv] [file join $root rtl hq_clock_gate.sv]]
    exec iverilog -g2012 -o $image {*}$sources 2>@1
    set log [file join $folder model.log]
    set status [catch {exec sh -c "cd '$folder' && vvp -n model.vvp $arguments > model.log 2>&1"} message]
    set text [deck::read_text $log]
    if {$status || [regexp -nocase {fatal|error} $text]} {
        error "the model run failed: [string trim $text]"
    }
    return $text
}

# events, edges and drive cycles of a model run, with its main figures
proc characterise::model_results {folder cycles_needed} {
    set events [model::read_events [file join $folder model_events.dat]]
    set cycles [measure::read_table [file join $folder model_cycles.dat]]
    if {[llength [measure::column $cycles time]] < $cycles_needed} {
        error "the model ran only [llength [measure::column $cycles time]] drive cycles"
    }
    set enable [model::event $events en]
    set handover [model::event $events handover]
    return [dict create events $events cycles $cycles enable $enable handover $handover \
                edges [model::read_edges [file join $folder model_edges.dat]] \
                handover_us [expr {($handover - $enable) * 1e6}] \
                im_handover_ua [expr {[model::event $events im_handover] * 1e6}] \
                energy_nj [expr {([model::event $events energy_vddb] + [model::event $events energy_vdd]) * 1e9}]]
}

# time from enable to ten slicer periods within 500 ppm, after handover
proc characterise::model_valid_time {run period} {
    return [model::valid_time [dict get $run edges] [dict get $run enable] [dict get $run handover] $period 500 10]
}

# every block at the corner, as the model reads them; the loop's own figures stay under loop
# the sequencer's table is read first, so that a stale one stops the run before its transistor runs
proc characterise::parameters {root folder corner vdd vddb} {
    return [shared $root $folder parameters {
        blocks $root $folder $corner $vdd $vddb
    }]
}

proc characterise::blocks {root folder corner vdd vddb} {
    set parameters [dict merge [dict create vdd $vdd vddb $vddb] [sequencer $root $corner]]
    set parameters [dict merge $parameters [crystal] [core]]
    set parameters [dict merge $parameters [bridge $root $folder $vdd $vddb]]
    set parameters [dict merge $parameters [comparator $root $folder]]
    set trip [expr {[dict get $parameters trip_level] + ([loop_trim $root] - 42) * [dict get $parameters dac_step]}]
    set loop [loop $root $folder $vdd $trip]
    dict set parameters latency [dict get $loop latency]
    dict set parameters force_delay [dict get $loop force_delay]
    set parameters [dict merge $parameters [pierce $root $folder] [slicer $root $folder $vdd]]

    # the load bank completes each pin to twice the load capacitance
    dict set parameters c_bank [expr {2 * $::crystal::load_c - $::crystal::pad_c - [dict get $parameters c_leg]}]
    return [dict merge $parameters [dict create loop $loop]]
}
