# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hq_core.tcl
# writes build/layout/CELL.gds for every drawn leaf cell of the core

# preamplifier sizes
set pre(pair_w) 2.0
set pre(pair_l) 0.5
set pre(pair_rows) {ABBAABBAAB BAABBAABBA}
set pre(load_w) 0.5
set pre(load_l) 17.0
set pre(load_pitch) 1.2
set pre(en_pw) 0.5
set pre(en_nw) 0.3
set pre(swb_w) 2.0
set pre(swt_w) 3.5
set pre(mirror_w) 4.0
set pre(tail_w) 3.5
set pre(mirror_l) 1.0

# latch sizes
set lat(delay_w) 0.3
set lat(delay_l) 0.45
set lat(tail_w) 2.0
set lat(pair_w) 2.0
set lat(pair_l) 0.2
set lat(pair_units) ABBA
set lat(cross_pw) 2.0
set lat(cross_nw) 1.0
set lat(reset_w) 0.5
set lat(set_pw) 1.0
set lat(set_nw) 0.6

set out build/layout
file mkdir $out
units microns
snap internal
drc off

# kit cells keep their own layers
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# drawing rules, um
set SD 0.40
set TRACK 0.51
set LEVEL 0.52
set COLUMN 0.60

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.15
    pad m2 $x $y 0.15
    pad via1 $x $y 0.10
}

proc via2 {x y} {
    pad m2 $x $y 0.15
    pad m3 $x $y 0.15
    pad via2 $x $y 0.10
}

proc min {values} { lindex [lsort -real $values] 0 }
proc max {values} { lindex [lsort -real $values] end }

# cell state: net columns, their reach, the bands and the well outline
proc start {name columns x0} {
    global column reach stripes gatepins band cursor pwell
    load $name
    foreach array {column reach stripes gatepins band} { array unset $array }
    set cursor 0.0
    set pwell {}
    set x $x0
    foreach net $columns {
        set column($net) $x
        set x [expr {$x + $::COLUMN}]
    }
}

proc reach {net y} {
    global reach
    lappend reach($net) $y
}

# a row of devices: gate levels above the diffusion, one m2 track a net in the channel below
proc band {name height levels nets} {
    global band cursor
    set height [expr {max($height, 0.6)}]
    set top [expr {$cursor - 0.45 - 0.33 - ([llength $levels] - 1) * $::LEVEL}]
    set y0 [expr {$top - $height}]
    set band($name,y0) $y0
    set band($name,top) $top
    set band($name,levels) $levels
    set band($name,nets) $nets
    set cursor [expr {$y0 - 0.35 - ([llength $nets] - 1) * $::TRACK - 0.15}]
}

proc tap {name type x} {
    global band stripes pwell
    set y0 $band($name,y0)
    set height [expr {$band($name,top) - $y0}]
    if {$type eq "p"} {
        set layers {nsd nsc}
        set net VDD
        lappend pwell $x $y0 [expr {$x + 0.5}] [expr {$y0 + $height}]
    } else {
        set layers {psd psc}
        set net VSS
    }
    rect [lindex $layers 0] $x $y0 [expr {$x + 0.5}] [expr {$y0 + $height}]
    rect m1 [expr {$x + 0.145}] [expr {$y0 + 0.02}] [expr {$x + 0.355}] [expr {$y0 + $height - 0.02}]
    rect [lindex $layers 1] [expr {$x + 0.17}] [expr {$y0 + 0.07}] [expr {$x + 0.33}] [expr {$y0 + $height - 0.07}]
    lappend stripes($name) [list $net [expr {$x + 0.25}]]
}

# one diffusion with vertical gates: sd names the nets of the n+1 regions, gates the n gate nets
proc fet {name type x0 w l sd gates {taps {1 1}}} {
    global band stripes gatepins pwell SD LEVEL
    set y0 $band($name,y0)
    set top $band($name,top)
    if {$type eq "p"} {
        set layers {pdiff pdc}
    } else {
        set layers {ndiff ndc}
    }
    set x $x0
    if {[lindex $taps 0]} {
        tap $name $type $x
        set x [expr {$x + 0.8}]
    }
    set pitch [expr {$l + $SD}]
    set right [expr {$x + [llength $gates] * $pitch + $SD}]
    rect [lindex $layers 0] $x $y0 $right [expr {$y0 + $w}]
    if {$type eq "p"} {
        lappend pwell $x $y0 $right [expr {$y0 + $w}]
    }

    # source and drain contacts
    set i 0
    foreach net $sd {
        set cx [expr {$x + $i * $pitch + $SD / 2}]
        rect m1 [expr {$cx - 0.105}] [expr {$y0 + 0.02}] [expr {$cx + 0.105}] [expr {$y0 + $w - 0.02}]
        rect [lindex $layers 1] [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$y0 + $w - 0.07}]
        lappend stripes($name) [list $net $cx]
        incr i
    }

    # gates, contacted at their net's level
    set i 0
    foreach net $gates {
        set gx [expr {$x + $SD + $i * $pitch}]
        set gc [expr {$gx + $l / 2}]
        set y [expr {$top + 0.33 + [lsearch $band($name,levels) $net] * $LEVEL}]
        set half [expr {max(0.15, $l / 2)}]
        rect poly $gx [expr {$y0 - 0.18}] [expr {$gx + $l}] $y
        rect poly [expr {$gc - $half}] [expr {$y - 0.15}] [expr {$gc + $half}] [expr {$y + 0.15}]
        pad pc $gc $y 0.08
        lappend gatepins($name,$net) $gc
        incr i
    }

    if {[lindex $taps 1]} {
        tap $name $type [expr {$right + 0.3}]
        set right [expr {$right + 0.8}]
    }
    return [expr {$right + 0.6}]
}

# channel tracks and gate buses of a band, each run out to its net's column
proc route {name} {
    global band stripes gatepins column TRACK LEVEL
    set y0 $band($name,y0)
    set y [expr {$y0 - 0.35}]
    foreach net $band($name,nets) {
        set xs {}
        foreach stripe $stripes($name) {
            lassign $stripe owner x
            if {$owner ne $net} continue
            rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y0 + 0.1}]
            via1 $x $y
            lappend xs $x
        }
        rect m2 [expr {[min $xs] - 0.15}] [expr {$y - 0.15}] [expr {$column($net) + 0.15}] [expr {$y + 0.15}]
        via2 $column($net) $y
        reach $net $y
        set y [expr {$y - $TRACK}]
    }
    set level 0
    foreach net $band($name,levels) {
        set y [expr {$band($name,top) + 0.33 + $level * $LEVEL}]
        set xs $gatepins($name,$net)
        set xv [expr {$column($net) - 0.5}]
        rect m1 [expr {[min $xs] - 0.13}] [expr {$y - 0.13}] [expr {$xv + 0.15}] [expr {$y + 0.13}]
        via1 $xv $y
        rect m2 $xv [expr {$y - 0.15}] $column($net) [expr {$y + 0.15}]
        via2 $column($net) $y
        reach $net $y
        incr level
    }
}

# m3 columns, labelled as ports in the schematic's order
proc finish {name ports} {
    global column reach pwell
    set xs {}
    set ys {}
    foreach {x1 y1 x2 y2} $pwell {
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    if {$xs ne {}} {
        rect nwell [expr {[min $xs] - 0.31}] [expr {[min $ys] - 0.31}] [expr {[max $xs] + 0.31}] [expr {[max $ys] + 0.31}]
    }
    set index 1
    foreach net $ports {
        set x $column($net)
        set y2 [expr {[max $reach($net)] + 0.15}]
        set y1 [expr {min([min $reach($net)] - 0.15, $y2 - 0.6)}]
        rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        box values [expr {$x - 0.15}] [expr {$y2 - 0.3}] [expr {$x + 0.15}] $y2
        label $net c m3
        port make $index
        incr index
    }
    foreach net [array names column] {
        if {$net ni $ports} {
            set y2 [expr {[max $reach($net)] + 0.15}]
            set y1 [expr {min([min $reach($net)] - 0.15, $y2 - 0.6)}]
            rect m3 [expr {$column($net) - 0.15}] $y1 [expr {$column($net) + 0.15}] $y2
        }
    }
    select top cell
    gds write $::out/$name.gds
}

# rppd body along x from x1, contacted at both ends; returns the two contact centres
proc rppd {x1 y w l} {
    set x2 [expr {$x1 + $l}]
    set h [expr {$w / 2}]
    rect poly [expr {$x1 - 0.43}] [expr {$y - $h}] $x1 [expr {$y + $h}]
    rect poly $x2 [expr {$y - $h}] [expr {$x2 + 0.43}] [expr {$y + $h}]
    rect rppd $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    foreach x [list [expr {$x1 - 0.28}] [expr {$x2 + 0.28}]] {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
        rect pc [expr {$x - 0.08}] [expr {$y - 0.18}] [expr {$x + 0.08}] [expr {$y + 0.18}]
    }
    return [list [expr {$x1 - 0.28}] [expr {$x2 + 0.28}]]
}

# kit cell with its origin at x y; pins are given in the cell's own um and taken down or up to a track
proc kitcell {cell x y down up} {
    box values $x $y $x $y
    getcell $cell
    set depth [expr {$y - 0.7}]
    foreach {net px py} $down {
        set px [expr {$x + $px}]
        via1 $px [expr {$y + $py}]
        rect m2 [expr {$px - 0.1}] [expr {$depth - 0.15}] [expr {$px + 0.1}] [expr {$y + $py}]
        rect m2 [expr {$px - 0.15}] [expr {$depth - 0.15}] [expr {$::column($net) + 0.15}] [expr {$depth + 0.15}]
        via2 $::column($net) $depth
        reach $net $depth
        set depth [expr {$depth - $::TRACK}]
    }
    set height [expr {$y + 4.45}]
    foreach {net px py} $up {
        set px [expr {$x + $px}]
        via1 $px [expr {$y + $py}]
        rect m2 [expr {$px - 0.1}] [expr {$y + $py}] [expr {$px + 0.1}] [expr {$height + 0.15}]
        rect m2 [expr {$px - 0.15}] [expr {$height - 0.15}] [expr {$::column($net) + 0.15}] [expr {$height + 0.15}]
        via2 $::column($net) $height
        reach $net $height
        set height [expr {$height + $::TRACK}]
    }

    # rails
    foreach {net ry} [list VSS $y VDD [expr {$y + 3.78}]] {
        set xv [expr {$::column($net) - 0.5}]
        rect m1 $x [expr {$ry - 0.22}] [expr {$xv + 0.15}] [expr {$ry + 0.22}]
        via1 $xv $ry
        rect m2 $xv [expr {$ry - 0.15}] $::column($net) [expr {$ry + 0.15}]
        via2 $::column($net) $ry
        reach $net $ry
    }
    return [expr {$depth - 1.0}]
}

# preamplifier
start hq_preamp {VDD VSS INP INN OUTP OUTN IB EN ENB SWB SWT TAIL} 22.5

set row 0
foreach pattern $pre(pair_rows) {
    band pair$row $pre(pair_w) {INP INN TAIL} {TAIL OUTN OUTP VDD}
    set sd {TAIL TAIL}
    set gates TAIL
    foreach unit [split $pattern ""] {
        if {$unit eq "A"} {
            lappend gates INP INP
            lappend sd OUTN TAIL
        } else {
            lappend gates INN INN
            lappend sd OUTP TAIL
        }
    }
    lappend gates TAIL
    lappend sd TAIL
    fet pair$row p 0 $pre(pair_w) $pre(pair_l) $sd $gates
    route pair$row
    incr row
}

band bias $pre(mirror_w) {EN ENB IB} {VDD ENB SWB SWT IB TAIL}
set x [fet bias p 0 $pre(en_pw) 0.13 {ENB VDD} {EN}]
set x [fet bias p $x $pre(swb_w) 0.13 {VDD SWB} {ENB}]
set x [fet bias p $x $pre(swt_w) 0.13 {SWT VDD SWT} {ENB ENB}]
set x [fet bias p $x $pre(mirror_w) $pre(mirror_l) {SWB IB} {IB}]
fet bias p $x $pre(tail_w) $pre(mirror_l) {TAIL SWT TAIL SWT TAIL} {IB IB IB IB}
route bias

band enable $pre(en_nw) {EN} {VSS ENB}
fet enable n 0 $pre(en_nw) 0.13 {VSS ENB} {EN}
route enable

# loads, each in two series halves placed as R1 R2 R2 R1
set y [expr {$cursor - 1.0}]
foreach name {r1a r2a r2b r1b} {
    lassign [rppd 1.5 $y $pre(load_w) $pre(load_l)] left($name) right($name)
    set at($name) $y
    set y [expr {$y - $pre(load_pitch)}]
}
rect m1 [expr {$left(r2a) - 0.13}] $at(r2b) [expr {$left(r2a) + 0.13}] $at(r2a)
via1 $left(r1a) $at(r1a)
via1 $left(r1b) $at(r1b)
rect m2 0.35 [expr {$at(r1b) - 0.15}] 0.65 [expr {$at(r1a) + 0.15}]
rect m2 0.35 [expr {$at(r1a) - 0.15}] $left(r1a) [expr {$at(r1a) + 0.15}]
rect m2 0.35 [expr {$at(r1b) - 0.15}] $left(r1b) [expr {$at(r1b) + 0.15}]
foreach {name net} {r1a OUTN r2a OUTP r2b VSS r1b VSS} {
    via1 $right($name) $at($name)
    rect m2 $right($name) [expr {$at($name) - 0.15}] $column($net) [expr {$at($name) + 0.15}]
    via2 $column($net) $at($name)
    reach $net $at($name)
}

# magic writes no EXTBlock over a drawn rppd
property MASKHINTS_EXTBLOCK [list 0.89 [expr {$at(r1b) - 0.43}] 19.11 [expr {$at(r1a) + 0.43}]]

finish hq_preamp {VDD VSS INP INN OUTP OUTN IB EN}

# latch
start hq_latch {VDD VSS INP INN CLK OUTP OUTN CLKM CLKD RST TAIL XN XP LN LP SETN RESETN} 12.0

band input $lat(pair_w) {INP INN TAIL RST} {TAIL XN XP VDD}
set x [fet input p 0 $lat(tail_w) 0.13 {VDD TAIL VDD} {RST RST}]
set sd {TAIL TAIL}
set gates TAIL
foreach unit [split $lat(pair_units) ""] {
    if {$unit eq "A"} {
        lappend gates INP INP
        lappend sd XN TAIL
    } else {
        lappend gates INN INN
        lappend sd XP TAIL
    }
}
lappend gates TAIL
lappend sd TAIL
fet input p $x $lat(pair_w) $lat(pair_l) $sd $gates
route input

band cross_p $lat(cross_pw) {LP LN} {XN LN LP XP VDD SETN RESETN}
set x [fet cross_p p 0 $lat(set_pw) 0.13 {SETN VDD} {LP} {1 0}]
set x [fet cross_p p $x $lat(cross_pw) 0.13 {XN LN} {LP} {0 0}]
set x [fet cross_p p $x $lat(cross_pw) 0.13 {LP XP} {LN} {0 0}]
fet cross_p p $x $lat(set_pw) 0.13 {VDD RESETN} {LN} {0 1}
route cross_p

band delay_p $lat(delay_w) {CLK CLKM} {VDD CLKM CLKD}
set x [fet delay_p p 0 $lat(delay_w) $lat(delay_l) {VDD CLKM} {CLK}]
fet delay_p p $x $lat(delay_w) $lat(delay_l) {VDD CLKD} {CLKM}
route delay_p

# nmos well clear of the nwell above
set cursor [expr {$cursor - 0.6}]

band cross_n $lat(cross_nw) {LP LN} {VSS LN LP SETN RESETN}
set x [fet cross_n n 0 $lat(set_nw) 0.13 {SETN VSS} {LP} {1 0}]
set x [fet cross_n n $x $lat(cross_nw) 0.13 {VSS LN} {LP} {0 0}]
set x [fet cross_n n $x $lat(cross_nw) 0.13 {LP VSS} {LN} {0 0}]
fet cross_n n $x $lat(set_nw) 0.13 {VSS RESETN} {LN} {0 1}
route cross_n

band reset $lat(reset_w) {RST} {VSS XN LN LP XP}
set x [fet reset n 0 $lat(reset_w) 0.13 {VSS XN} {RST} {1 0}]
set x [fet reset n $x $lat(reset_w) 0.13 {VSS LN} {RST} {0 0}]
set x [fet reset n $x $lat(reset_w) 0.13 {LP VSS} {RST} {0 0}]
fet reset n $x $lat(reset_w) 0.13 {XP VSS} {RST} {0 1}
route reset

band delay_n $lat(delay_w) {CLK CLKM} {VSS CLKM CLKD}
set x [fet delay_n n 0 $lat(delay_w) $lat(delay_l) {VSS CLKM} {CLK}]
fet delay_n n $x $lat(delay_w) $lat(delay_l) {VSS CLKD} {CLKM}
route delay_n

# reset pulse gate and set-reset latch, pins as in the kit's LEF
set y [expr {$cursor - 5.5}]
set y [kitcell sg13g2_nor2_2 0 $y {RST 2.52 1.7 CLK 0.94 1.685} {CLKD 1.96 1.685}]
set y [kitcell sg13g2_nand2_1 0 [expr {$y - 4.5}] {OUTP 0.96 2.6 OUTN 0.475 1.685} {SETN 1.435 1.685}]
kitcell sg13g2_nand2_1 0 [expr {$y - 4.5}] {OUTN 0.96 2.6 OUTP 0.475 1.685} {RESETN 1.435 1.685}

finish hq_latch {VDD VSS INP INN CLK OUTP OUTN}

quit -noprompt
