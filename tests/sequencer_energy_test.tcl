# known-answer tests of flow/sequencer_energy.tcl, and of the committed table against the RTL

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow sequencer_energy.tcl]

proc equal {name got expected} {
    report $name [expr {$got eq $expected}] "got '$got', expected '$expected'"
}

# corners
equal corner_tt [sequencer_energy::liberty_corner tt] typ
equal corner_ss_cold [sequencer_energy::liberty_corner ss_cold] slow
equal corner_ss_hot [sequencer_energy::liberty_corner ss_hot] slow
equal corner_ff_hot [sequencer_energy::liberty_corner ff_hot] fast
fails corner_unknown {sequencer_energy::liberty_corner ff_cold} "*no Liberty corner*"

# table written and read back in a folder of its own with stand-in sources
set folder [file join $root build tests energy]
file delete -force $folder
file mkdir [file join $folder rtl]
write_file [file join $folder rtl hq_sequencer.sv] "module hq_sequencer; endmodule\n"
write_file [file join $folder rtl hq_clock_gate.sv] "module hq_clock_gate; endmodule\n"
set rows [dict create]
foreach corner {typ slow fast} scale {1.0 0.8 1.25} {
    set row [dict create]
    foreach name {e_sequencer_idle e_sequencer_fast e_sequencer_calibration e_sequencer_cycle e_sequencer_ready} base {1e-12 2e-12 6e-12 4e-12 5e-13} {
        dict set row $name [expr {$base * $scale}]
    }
    dict set row p_sequencer_leakage [expr {2e-7 * $scale}]
    dict set rows $corner $row
}
set table [file join $folder sequencer_energy.csv]
sequencer_energy::write_table $table $folder $rows
set ss_cold [sequencer_energy::read_table $table $folder ss_cold]
near read_slow_fast [dict get $ss_cold e_sequencer_fast] 1.6e-12 1e-17
near read_slow_leakage [dict get $ss_cold p_sequencer_leakage] 1.6e-7 1e-12
near read_ff_hot_idle [dict get [sequencer_energy::read_table $table $folder ff_hot] e_sequencer_idle] 1.25e-12 1e-17

set channel [open $table]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
proc variant {lines} {
    global folder
    set path [file join $folder variant.csv]
    write_file $path "[join $lines \n]\n"
    return $path
}
fails table_missing {sequencer_energy::read_table [file join $folder none.csv] $folder tt} "*no sequencer energy table*"
fails table_no_header {sequencer_energy::read_table [variant [lrange $lines 1 end]] $folder tt} "*does not begin*"
fails table_garbled_hashes {sequencer_energy::read_table [variant [lreplace $lines 0 0 "[lindex $lines 0] x"]] $folder tt} "*unreadable hashes*"
fails table_columns {sequencer_energy::read_table [variant [lreplace $lines 1 1 "liberty,e_flop_clock"]] $folder tt} "*has the columns*"
fails table_short_row {sequencer_energy::read_table [variant [lreplace $lines 2 2 "typ,1e-12"]] $folder tt} "*unreadable row*"
fails table_not_number {sequencer_energy::read_table [variant [lreplace $lines 2 2 [string map {typ,1.0000e-12 typ,nan} [lindex $lines 2]]]] $folder tt} "*not a positive number*"
fails table_no_row {sequencer_energy::read_table [variant [lrange $lines 0 3]] $folder ff_hot} "*no row for the fast corner*"
fails table_twice {sequencer_energy::read_table [variant [linsert $lines 3 [lindex $lines 2]]] $folder tt} "*unexpected row*"
write_file [file join $folder rtl hq_clock_gate.sv] "module hq_clock_gate (input logic clk); endmodule\n"
fails table_stale {sequencer_energy::read_table $table $folder tt} "*another rtl/hq_clock_gate.sv*"
file delete [file join $folder rtl hq_sequencer.sv]
fails table_no_source {sequencer_energy::read_table $table $folder tt} "*no file*hq_sequencer.sv"

# derivation: 1000 clocks of 2 ns idle, 1500 driving with 100 cycle clock edges, 50 calibrating
proc group_power {values} {
    set result [dict create]
    foreach group {root gate_fast gate_cycle fast cycle ready} value $values {
        dict set result $group [list [expr {0.8 * $value}] [expr {0.2 * $value}] 1e-8]
    }
    return $result
}
set windows [dict create \
    calibration [dict create clocks 50 cycle_edges 50 seconds 100e-9] \
    drive [dict create clocks 1500 cycle_edges 100 seconds 3e-6] \
    idle [dict create clocks 1000 cycle_edges 0 seconds 2e-6]]
set power [dict create \
    calibration [group_power {5e-4 2e-5 2e-5 1e-3 2e-3 1e-5}] \
    drive [group_power {5e-4 2e-5 1e-5 1e-3 1e-4 1e-5}] \
    idle [group_power {5e-4 8e-6 8e-6 0 0 1.5e-5}]]
proc changed {power window group value} {
    dict set power $window $group $value
    return $power
}
set energies [sequencer_energy::derive $windows $power 31.25e-9]
near derive_idle [dict get $energies e_sequencer_idle] [expr {(5e-4 + 16e-6) * 2e-9}] 1e-18
near derive_fast [dict get $energies e_sequencer_fast] [expr {(1e-3 + 12e-6) * 2e-9}] 1e-18
near derive_calibration [dict get $energies e_sequencer_calibration] [expr {(3e-3 + 24e-6) * 2e-9}] 1e-18
near derive_cycle [dict get $energies e_sequencer_cycle] [expr {(1e-4 + 2e-6) * 3e-6 / 100}] 1e-18
near derive_ready [dict get $energies e_sequencer_ready] [expr {1.5e-5 * 31.25e-9}] 1e-18
near derive_leakage [dict get $energies p_sequencer_leakage] 6e-8 1e-15
fails derive_root_moves {sequencer_energy::derive $windows [changed $power drive root {6e-4 1e-4 1e-8}] 31.25e-9} "*ahead of the gates*"
fails derive_no_group {sequencer_energy::derive $windows [dict remove $power idle] 31.25e-9} "*no power of root in the idle window*"
fails derive_no_window {sequencer_energy::derive [dict remove $windows calibration] $power 31.25e-9} "*no calibration window*"
fails derive_negative {sequencer_energy::derive $windows [changed [changed $power drive cycle {0 0 1e-8}] drive gate_cycle {1e-6 0 1e-8}] 31.25e-9} "*e_sequencer_cycle comes out*"

# Liberty copy: the default group goes from an input pin with conditional ones only
set liberty {library (test) {
  cell (flop) {
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        when : "D";
        rise_power (scalar) { values ("1"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("2"); }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("3"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ("4"); }
      }
      internal_power () {
        rise_power (scalar) { values ("5"); }
      }
    }
  }
  cell (buffer) {
    pin (A) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("6"); }
      }
    }
  }
}
}
lassign [sequencer_energy::without_default_power $liberty] copy dropped
equal liberty_dropped $dropped 1
foreach value {1 2 3 4 6} {
    report liberty_keeps_$value [string match "*values (\"$value\")*" $copy] "group with value $value left out"
}
report liberty_drops_default [expr {![string match {*values ("5")*} $copy]}] "default group of CLK kept"
equal liberty_balanced [expr {[regexp -all {\{} $copy] - [regexp -all {\}} $copy]}] 0
fails liberty_unbalanced {sequencer_energy::without_default_power "cell (x) \{\n"} "*unbalanced*"
fails liberty_closes_early {sequencer_energy::without_default_power "\}\ncell (x) \{\n"} "*unbalanced*line 1*"

# VCD span
set vcd [file join $folder window.vcd]
write_file $vcd "\$timescale\n\t1ps\n\$end\n#28000\n\$dumpvars\n0!\n\$end\n#29000\n1!\n#128001\n"
set span [sequencer_energy::vcd_span $vcd]
near vcd_first [lindex $span 0] 28e-9 1e-18
near vcd_last [lindex $span 1] 128.001e-9 1e-18
write_file $vcd "\$timescale\n\t1ns\n\$end\n#28\n#29\n"
fails vcd_not_ps {sequencer_energy::vcd_span $vcd} "*not in picoseconds*"
write_file $vcd "\$timescale 1ps \$end\n#28000\n"
fails vcd_one_stamp {sequencer_energy::vcd_span $vcd} "*fewer than two*"

# the committed table belongs to the RTL in the tree
foreach corner {tt ss_cold ss_hot ff_hot} {
    set caught [catch {sequencer_energy::read_table [file join $root model sequencer_energy.csv] $root $corner} message]
    report committed_table_$corner [expr {!$caught}] $message
}
