# known-answer tests of layout/merge.tcl

source [file join [file dirname [info script]] .. layout merge.tcl]

# three fingers of one sink, the second drawn the other way round, so its drain side adds to the
# source side; and a lone switch
set netlist {
    {.subckt dac VDD VSS OUT}
    {X0 s6 ref VSS VSS sg13_lv_nmos ad=0.2p as=0.1p pd=1.4u ps=0.9u w=1u l=4u pre_layout=0}
    {X1 VSS ref s6 VSS sg13_lv_nmos ad=0.3p as=0.2p pd=2u ps=1.4u w=1u l=4u pre_layout=0}
    {X2 s6 ref VSS VSS sg13_lv_nmos ad=200f as=100f pd=1.4u ps=0.9u w=1u l=4u pre_layout=0}
    {X3 OUT gn s6 VSS sg13_lv_nmos ad=0.06p as=0.06p pd=0.7u ps=0.7u w=0.3u l=0.13u pre_layout=0}
    {Cw0 OUT VSS 1e-15}
    {.ends dac}
}
set merged [merge $netlist]
near merge_lines [llength $merged] 5 0
set sink [lindex $merged 1]
report merge_sink_terminals [string match "X0 s6 ref VSS VSS sg13_lv_nmos *" $sink] $sink
foreach {key expected} {w 3 ng 3 ad 0.6 as 0.5 pd 4.2 ps 3.8} {
    regexp "$key=(\[0-9.\]+)" $sink -> value
    near merge_sink_$key $value $expected 1e-9
}
report merge_sink_length [string match "* l=4u *" $sink] $sink
report merge_switch_kept [string match "X3 OUT gn s6 VSS sg13_lv_nmos w=0.3u ng=1 *" [lindex $merged 2]] [lindex $merged 2]
report merge_cap_kept [expr {[lindex $merged 3] eq "Cw0 OUT VSS 1e-15"}] [lindex $merged 3]

# a different width or gate is another device
set other [merge [list {X0 a g VSS VSS sg13_lv_nmos w=1u l=4u} {X1 a g VSS VSS sg13_lv_nmos w=2u l=4u} \
    {X2 a h VSS VSS sg13_lv_nmos w=1u l=4u}]]
near merge_other_widths [llength $other] 3 0

# garbled or merged input
fails merge_garbled_size {merge [list {X0 a g VSS VSS sg13_lv_nmos w=1q l=4u}]} "*cannot read*"
fails merge_no_length {merge [list {X0 a g VSS VSS sg13_lv_nmos w=1u}]} "*no l*"
fails merge_twice {merge [list {X0 a g VSS VSS sg13_lv_nmos w=2u l=4u ng=2}]} "*already merged*"
