# model sweeps outside CI, from the project's root:
#   tclsh bench/sweep/sweep.tcl cycles CORNER        drive cycles 32 to 256 at a corner
#   tclsh bench/sweep/sweep.tcl temperature PROCESS  -40 to 125 C at 96 cycles
#   tclsh bench/sweep/sweep.tcl tables               doc/sweeps/*.csv from the points run
# Each corner is characterised once through `signoff sim` (the model testbench). A temperature
# point reuses that run's header with its .temp changed and characterises the blocks again.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench tcl characterise.tcl]

set cycle_counts {32 48 64 96 128 192 256}
set temperatures {-40 0 27 85 125}
set corners {tt ss_cold ss_hot ff_hot}
set processes {tt {tt 1.2} ss {ss_hot 1.08} ff {ff_hot 1.32}}
set work [file join $root build sweep]

# the one failure a point may record: the model ran but gave no ten valid periods
proc no_valid_clock {text} {
    return [regexp {no [0-9]+ consecutive periods lie within} $text]
}

# a temperature point may also find the loop testbench toggling before its trip level allows,
# which the model does not represent, or a characterisation deck stopped on a time step; the point
# then records "early" or "stopped" in place of its figures, and doc/sweeps says where
proc loop_early {text} {
    return [regexp {negative comparator latency} $text]
}

proc time_step_stop {folder} {
    foreach log [glob -nocomplain -directory $folder *.log] {
        if {[regexp {Timestep too small} [deck::read_text $log]]} {
            return 1
        }
    }
    return 0
}

proc base_run {corner} {
    global root work
    set out [file join $work base_$corner]
    set folder [file join $out spec model $corner]
    if {![file exists [file join $folder model_parameters.txt]]} {
        # signoff sim judges every row of the model testbench at the corner it is given, also
        # the start-up energy that the specification sets at tt only, so a missed row there is
        # not a failed run; the sweep needs a run that finished, with its valid time printed
        # or the one failure a point may record
        if {[catch {exec signoff sim [file join $root signoff hoist_quartz.toml] model --corner $corner --out $out >@ stdout 2>@ stderr} message]} {
            set log [file join $folder command.log]
            if {![file exists $log] || ![file exists [file join $folder model_parameters.txt]]} {
                error "the model testbench failed at $corner: $message"
            }
            set text [deck::read_text $log]
            if {![regexp -line {^valid_us = \S+$} $text] && ![no_valid_clock $text]} {
                error "the model testbench failed at $corner: $message"
            }
        }
    }
    return $folder
}

proc point_figures {folder ncyc} {
    set run [characterise::model_results $folder [expr {min($ncyc, 41)}]]
    if {[catch {characterise::model_valid_time $run [crystal::loaded_period]} valid]} {
        if {![no_valid_clock $valid]} {
            error "no valid time in $folder: $valid"
        }
        set valid_us none
    } else {
        set valid_us [format %.3f [expr {$valid * 1e6}]]
    }
    return [list $valid_us [format %.3f [dict get $run energy_nj]] [format %.1f [dict get $run im_handover_ua]] \
                [format %.3f [dict get $run handover_us]]]
}

proc write_point {path fields} {
    set channel [open $path w]
    puts $channel [join $fields ,]
    close $channel
}

# drive cycles: the corner's characterisation, then the model at each count
proc sweep_cycles {corner} {
    global root work cycle_counts
    set base [base_run $corner]
    foreach ncyc $cycle_counts {
        set folder [file join $work cycles $corner $ncyc]
        file mkdir $folder
        file copy -force [file join $base model_parameters.txt] $folder
        set stop [expr {int(ceil($ncyc * [crystal::loaded_period] * 1e6)) + 4}]
        characterise::run_model $root $folder "+ncyc=$ncyc +stop_us=$stop"
        write_point [file join $folder point.csv] [list $corner $ncyc {*}[point_figures $folder $ncyc]]
    }
}

# temperature: the process corner's header at each temperature, characterised and run at 96
proc sweep_temperature {process} {
    global root work temperatures processes env
    lassign [dict get $processes $process] corner vdd
    set base [base_run $corner]
    set header [deck::read_text [file join $base header.spice]]
    if {![regexp -line {^\.temp (\S+)$} $header -> base_temperature]} {
        error "no .temp line in [file join $base header.spice]"
    }
    foreach temperature $temperatures {
        set folder [file join $work temperature $process $temperature]
        if {[file exists [file join $folder point.csv]]} {
            continue
        }
        file mkdir $folder
        if {$temperature == $base_temperature} {
            write_point [file join $folder point.csv] [list $process $temperature {*}[point_figures $base 96]]
            continue
        }
        regsub -line {^\.temp .*$} $header ".temp $temperature" text
        set channel [open [file join $folder header.spice] w]
        puts -nonewline $channel $text
        close $channel
        file copy -force [file join $base cells.spice] $folder
        set init [deck::read_text [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "$init\nset num_threads=1"
        close $channel

        set env(SIGNOFF_DIR) $folder
        set env(SIGNOFF_CORNER) $corner
        set env(SIGNOFF_VDD) $vdd
        set env(SIGNOFF_VDDB) $vdd
        set status [catch {exec tclsh [file join $root bench model model.tcl] 2>@1} output]
        set channel [open [file join $folder model_testbench.log] w]
        puts $channel $output
        close $channel
        if {$status && [loop_early $output]} {
            write_point [file join $folder point.csv] [list $process $temperature early early early early]
            continue
        }
        if {$status && [time_step_stop $folder]} {
            write_point [file join $folder point.csv] [list $process $temperature stopped stopped stopped stopped]
            continue
        }
        if {$status && ![no_valid_clock $output]} {
            error "the model testbench failed at $process, $temperature C: see $folder/model_testbench.log"
        }
        write_point [file join $folder point.csv] [list $process $temperature {*}[point_figures $folder 96]]
    }
}

# tables of every point run, in sweep order
proc tables {} {
    global root work corners cycle_counts processes temperatures
    file mkdir [file join $root doc sweeps]
    set generator "# written by bench/sweep/sweep.tcl (make sweeps) from the model testbench at each point"
    foreach {name rows columns heading} [list \
            cycles $corners $cycle_counts "corner,ncyc,valid_us,energy_nj,im_handover_ua,handover_us" \
            temperature [dict keys $processes] $temperatures "process,temp_c,valid_us,energy_nj,im_handover_ua,handover_us"] {
        set channel [open [file join $root doc sweeps $name.csv] w]
        puts $channel $generator
        puts $channel $heading
        foreach row $rows {
            foreach column $columns {
                set point [file join $work $name $row $column point.csv]
                if {![file exists $point]} {
                    close $channel
                    error "no result at $row, $column: run the $name sweep first"
                }
                puts $channel [string trim [deck::read_text $point]]
            }
        }
        close $channel
    }
}

lassign $argv action target
switch -- $action {
    cycles      { sweep_cycles $target }
    temperature { sweep_temperature $target }
    tables      { tables }
    default     { error "usage: sweep.tcl cycles CORNER | temperature PROCESS | tables" }
}
