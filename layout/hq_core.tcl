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
set lat(delay_l) 0.2
set lat(tail_w) 2.0
set lat(pair_w) 2.0
set lat(pair_l) 0.2
set lat(pair_units) ABBA
set lat(cross_pw) 2.0
set lat(cross_nw) 1.0
set lat(reset_w) 1.0
set lat(set_pw) 1.0
set lat(set_nw) 0.6

# second stage sizes
set stage(pair_w) 1.0
set stage(pair_l) 0.3
set stage(pair_units) ABBA
set stage(cascode_w) 2.0
set stage(load_w) 0.5
set stage(load_l) 13.5
set stage(load_pitch) 1.2
set stage(en_pw) 0.5
set stage(en_nw) 0.3
set stage(bias_w) 2.0
set stage(mirror_l) 1.0

# trim dac sizes; a row holds two-finger units (letters) about shared sources, and a dot marks
# a single finger at that end of the row
set dac(unit_w) 1.0
set dac(unit_l) 4.0
set dac(rows) {
    66F6666F66 F656FF656F 65F5665F56 5434FF4345 .R2RRRRRRR10.
    FRRRRRRRR2 5434FF4345 65F5665F56 F656FF656F 66F6666F66
}
set dac(letters) {R REF F SF 6 S6 5 S5 4 S4 3 S3 2 S2 1 S1 0 S0}
set dac(columns) 40.0
set dac(switch_w) 0.3
set dac(sink_w) 2.0
set dac(sink_l) 2.0
set dac(diode_w) 2.0
set dac(diode_l) 1.0
set dac(mirror_w) 1.0
set dac(mirror_l) 4.0
set dac(replica_w) 0.9
set dac(decap_w) 0.9
set dac(decap_l) 4.0
set dac(decap_fingers) 4
set dac(headroom_l) 28.85
set dac(row_pitch) 6.0

# sense bank sizes; a switch is {finger width, fingers} and its segment {type, width, length, pieces},
# where the pieces of a long segment are folded in series
set bank(switches) {{1.5 1} {3.0 1} {3.0 2} {4.0 3} {4.0 6} {4.0 12} {4.0 24}}
set bank(segments) {
    {rppd 0.5 3.384 1} {rppd 0.5 1.588 1} {rsil 0.5 33.74 3} {rsil 0.5 16.18 1}
    {rsil 1.0 15.64 1} {rsil 2.0 15.03 1} {rsil 4.0 14.63 1}
}
set bank(driver_pw) 1.0
set bank(driver_nw) 0.5
set bank(driver_fingers) {1 2 4}
set bank(columns) 12.0
set bank(bus) 2.0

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
set COLUMN 0.50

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

# a bare cut, for a via whose metals are already drawn
proc cut {layer x y} {
    pad $layer $x $y 0.1
}

# index of the entry that holds net, where entries may join nets with |
proc slot {entries net} {
    set index 0
    foreach entry $entries {
        if {$net in [split $entry |]} {
            return $index
        }
        incr index
    }
    error "$net has no slot"
}

proc min {values} { lindex [lsort -real $values] 0 }
proc max {values} { lindex [lsort -real $values] end }

# a new cell with its net columns; a gate via sits beside its column on the side towards the mirror line,
# and supply is the net of the n-well taps
proc start {name columns x0 {mirror 0.0} {supply VDD}} {
    global column reach stripes gatepins band cursor well axis pin
    load $name
    foreach array {column reach stripes gatepins band pin} { array unset $array }
    set cursor 0.0
    set well {}
    set axis $mirror
    set ::supply $supply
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

# a row of devices with gate levels above and one m2 track a net below; nets joined by | share a
# track from either side, and every track and bus covers the span, so both halves of a pair see
# the same wiring
proc band {name height levels nets {span {}}} {
    global band cursor
    set height [expr {max($height, 0.6)}]
    set top [expr {$cursor - 0.45 - 0.33 - ([llength $levels] - 1) * $::LEVEL}]
    set y0 [expr {$top - $height}]
    set band($name,y0) $y0
    set band($name,top) $top
    set band($name,levels) $levels
    set band($name,nets) $nets
    set band($name,span) $span
    set cursor [expr {$y0 - 0.35 - ([llength $nets] - 1) * $::TRACK - 0.15}]
}

proc tap {name type x} {
    global band stripes well
    set y0 $band($name,y0)
    set height [expr {$band($name,top) - $y0}]
    if {$type eq "p"} {
        set layers {nsd nsc}
        set net $::supply
        lappend well $x $y0 [expr {$x + 0.5}] [expr {$y0 + $height}]
    } else {
        set layers {psd psc}
        set net VSS
    }
    rect [lindex $layers 0] $x $y0 [expr {$x + 0.5}] [expr {$y0 + $height}]
    rect m1 [expr {$x + 0.145}] [expr {$y0 + 0.02}] [expr {$x + 0.355}] [expr {$y0 + $height - 0.02}]
    rect [lindex $layers 1] [expr {$x + 0.17}] [expr {$y0 + 0.07}] [expr {$x + 0.33}] [expr {$y0 + $height - 0.07}]
    lappend stripes($name) [list $net [expr {$x + 0.25}]]
}

# substrate tie along the channel below an n band, with a contact under each VSS stripe from x1 to
# x2 and below that stripe's via, so that no part of a long row lies more than the kit's 20 um from
# a tie (LU.b). Its pSD keeps 0.3 um from the gates (pSD.j) and its Activ ends 4.4 um beyond its
# outer contacts (LU.d1, 6 um), and x1 and x2 keep its Activ 0.5 um from an end tap, where
# Magic's pSD would otherwise bridge the two across the diffusion's corner
proc tie {name x1 x2} {
    global band stripes
    set y0 $band($name,y0)
    set xs {}
    foreach stripe $stripes($name) {
        lassign $stripe net x
        if {$net eq "VSS" && $x >= $x1 + 0.15 && $x <= $x2 - 0.15} {
            lappend xs $x
        }
    }
    rect psd [expr {max($x1, [min $xs] - 4.4)}] [expr {$y0 - 0.80}] \
        [expr {min($x2, [max $xs] + 4.4)}] [expr {$y0 - 0.35}]
    foreach x $xs {
        rect m1 [expr {$x - 0.105}] [expr {$y0 - 0.78}] [expr {$x + 0.105}] [expr {$y0 - 0.30}]
        rect psc [expr {$x - 0.08}] [expr {$y0 - 0.73}] [expr {$x + 0.08}] [expr {$y0 - 0.57}]
    }
}

# one diffusion with vertical gates: sd names the nets of the n+1 regions, gates the n gate nets
proc fet {name type x0 w l sd gates {taps {1 1}}} {
    global band stripes gatepins well SD LEVEL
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
        lappend well $x $y0 $right [expr {$y0 + $w}]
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
        set y [expr {$top + 0.33 + [slot $band($name,levels) $net] * $LEVEL}]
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

# interdigitated pair with a dummy at each end; a unit is two fingers around its device's drain
proc pair {name x w l units source a b} {
    set sd [list $source $source]
    set gates [list $source]
    foreach unit [split $units ""] {
        lassign [expr {$unit eq "A" ? $a : $b}] gate drain
        lappend gates $gate $gate
        lappend sd $drain $source
    }
    lappend gates $source
    lappend sd $source
    return [fet $name p $x $w $l $sd $gates]
}

# channel tracks and gate buses of a band, each joined to its net's column
proc route {name} {
    global band stripes TRACK LEVEL
    set y0 $band($name,y0)
    set y [expr {$y0 - 0.35}]
    foreach entry $band($name,nets) {
        foreach net [split $entry |] {
            set xs {}
            foreach stripe $stripes($name) {
                lassign $stripe owner x
                if {$owner ne $net} continue
                rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y0 + 0.1}]
                cut via1 $x $y
                lappend xs $x
            }
            track $net [concat $xs $band($name,span)] $y
        }
        set y [expr {$y - $TRACK}]
    }
    set level 0
    foreach entry $band($name,levels) {
        set y [expr {$band($name,top) + 0.33 + $level * $LEVEL}]
        incr level
        foreach net [split $entry |] {
            gatebus $name $net $y
        }
    }
}

# m1 bus over the contacts of one gate net, joined to the net's column
proc gatebus {name net y} {
    global band gatepins column axis
    if {$net eq "-"} return
    set xs $band($name,span)
    if {[info exists gatepins($name,$net)]} {
        lappend xs {*}$gatepins($name,$net)
    }
    if {[info exists column($net)]} {
        set xv [expr {$column($net) < $axis ? $column($net) + 0.5 : $column($net) - 0.5}]
        lappend xs $xv
        cut via1 $xv $y
        track $net $xv $y
    }
    rect m1 [expr {[min $xs] - 0.15}] [expr {$y - 0.13}] [expr {[max $xs] + 0.15}] [expr {$y + 0.13}]
}

# m2 track through the given points and the net's column
proc track {net xs y} {
    global column
    if {[info exists column($net)]} {
        lappend xs $column($net)
        cut via2 $column($net) $y
        reach $net $y
    }
    set grow [expr {max(0.15, (0.75 - [max $xs] + [min $xs]) / 2)}]
    rect m2 [expr {[min $xs] - $grow}] [expr {$y - 0.1}] [expr {[max $xs] + $grow}] [expr {$y + 0.1}]
}

# m3 columns, labelled as ports in the schematic's order; a port with a box in pin is labelled there
# instead, as {layer x1 y1 x2 y2}
proc finish {name ports} {
    global column reach well pin
    foreach {x1 y1 x2 y2} $well {
        rect nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    }
    foreach net [array names column] {
        set x $column($net)
        set y2 [expr {[max $reach($net)] + 0.15}]
        set y1 [expr {min([min $reach($net)] - 0.15, $y2 - 0.8)}]
        rect m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        set top($net) $y2
    }
    set index 1
    foreach net $ports {
        if {[info exists pin($net)]} {
            set place $pin($net)
        } else {
            set place [list m3 [expr {$column($net) - 0.1}] [expr {$top($net) - 0.3}] [expr {$column($net) + 0.1}] $top($net)]
        }
        lassign $place layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        port make $index
        incr index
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

# two loads below the cursor, each in two series halves placed as first second second first,
# from first and second to VSS; the cursor moves below them
proc loads {x w l pitch first second} {
    global cursor
    set y [expr {$cursor - 1.0}]
    foreach name {r1a r2a r2b r1b} {
        lassign [rppd $x $y $w $l] left($name) right($name)
        set at($name) $y
        set y [expr {$y - $pitch}]
    }
    rect m1 [expr {$left(r2a) - 0.13}] $at(r2b) [expr {$left(r2a) + 0.13}] $at(r2a)
    via1 $left(r1a) $at(r1a)
    via1 $left(r1b) $at(r1b)
    set strap [expr {$x - 1.15}]
    rect m2 $strap [expr {$at(r1b) - 0.15}] [expr {$strap + 0.3}] [expr {$at(r1a) + 0.15}]
    rect m2 $strap [expr {$at(r1a) - 0.15}] $left(r1a) [expr {$at(r1a) + 0.15}]
    rect m2 $strap [expr {$at(r1b) - 0.15}] $left(r1b) [expr {$at(r1b) + 0.15}]
    foreach {name net} [list r1a $first r2a $second r2b VSS r1b VSS] {
        via1 $right($name) $at($name)
        track $net $right($name) $at($name)
    }

    # magic writes no EXTBlock over a drawn rppd
    property MASKHINTS_EXTBLOCK [list [expr {$x - 0.61}] [expr {$at(r1b) - 0.43}] [expr {$x + $l + 0.61}] [expr {$at(r1a) + 0.43}]]
    set cursor [expr {$at(r1b) - 1.0}]
}

# kit cells in a row with their origins on y; a pin goes down (negative level) or up to a track
proc kitrow {y cells pins {rails {VSS VDD}}} {
    global column
    foreach {cell x} $cells {
        box values $x $y $x $y
        getcell {*}$cell
    }
    set keys {}
    foreach {net px py level} $pins {
        if {$level < 0} {
            set ty [expr {$y - 0.19 + 0.51 * $level}]
        } else {
            set ty [expr {$y + 3.94 + 0.51 * $level}]
        }
        via1 $px [expr {$y + $py}]
        rect m2 [expr {$px - 0.1}] [expr {min($ty - 0.1, $y + $py)}] [expr {$px + 0.1}] [expr {max($ty + 0.1, $y + $py)}]
        if {"$net,$level" ni $keys} {
            lappend keys $net,$level
        }
        lappend xs($net,$level) $px
        set at($net,$level) $ty
    }
    foreach key $keys {
        track [lindex [split $key ,] 0] $xs($key) $at($key)
    }

    # rails, each with a stacked via under its column
    foreach net $rails ry [list $y [expr {$y + 3.78}]] {
        set x $column($net)
        rect m2 [expr {$x - 0.15}] [expr {$ry - 0.25}] [expr {$x + 0.15}] [expr {$ry + 0.25}]
        cut via1 $x $ry
        cut via2 $x $ry
        reach $net $ry
    }
}

# preamplifier
start hq_preamp {EN ENB SWB IB SWT VDD OUTN INP TAIL INN OUTP VSS} 7.5

set row 0
foreach pattern $pre(pair_rows) {
    band pair$row $pre(pair_w) {VDD INP INN VDD TAIL} {VDD OUTN TAIL OUTP VDD} {0.25 21.55}
    pair pair$row 0 $pre(pair_w) $pre(pair_l) $pattern TAIL {INP OUTN} {INN OUTP}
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

loads 1.5 $pre(load_w) $pre(load_l) $pre(load_pitch) OUTN OUTP

finish hq_preamp {VDD VSS INP INN OUTP OUTN IB EN}

# latch, the xn side on the left and the xp side mirrored on the right
start hq_latch {XN LN SETN INP OUTP TAIL CLK VDD RST VSS CLKD CLKM OUTN INN RESETN LP XP} 0.0 4.0

band input $lat(pair_w) {VDD INP INN VDD TAIL RST} {VDD XN TAIL XP VDD} {0.0 8.0}
set x [pair input 0 $lat(pair_w) $lat(pair_l) $lat(pair_units) TAIL {INP XN} {INN XP}]
fet input p $x $lat(tail_w) 0.13 {VDD TAIL VDD} {RST RST}
route input

band cross_p $lat(cross_pw) {LP - LN} {SETN|RESETN XN|XP LN|LP VDD}
set x [fet cross_p p 0.44 $lat(set_pw) 0.13 {SETN VDD} {LP} {1 0}]
set x [fet cross_p p $x $lat(cross_pw) 0.13 {XN LN} {LP} {0 0}]
set x [fet cross_p p $x $lat(cross_pw) 0.13 {LP XP} {LN} {0 0}]
fet cross_p p $x $lat(set_pw) 0.13 {VDD RESETN} {LN} {0 1}
route cross_p

band cross_n $lat(cross_nw) {LP - LN} {SETN|RESETN LN|LP VSS}
set x [fet cross_n n 0.44 $lat(set_nw) 0.13 {SETN VSS} {LP} {1 0}]
set x [fet cross_n n $x $lat(cross_nw) 0.13 {VSS LN} {LP} {0 0}]
set x [fet cross_n n $x $lat(cross_nw) 0.13 {LP VSS} {LN} {0 0}]
fet cross_n n $x $lat(set_nw) 0.13 {VSS RESETN} {LN} {0 1}
route cross_n

band reset $lat(reset_w) {RST} {VSS XN|XP LN|LP}
set x [fet reset n 1.44 $lat(reset_w) 0.13 {XN VSS LN} {RST RST}]
fet reset n $x $lat(reset_w) 0.13 {LP VSS XP} {RST RST}
route reset

# the clock delay sits on the reset gate's pins; its wiring sets the reset pulse
band clock $lat(delay_w) {CLK CLKM} {VDD CLKM VSS CLKD}
set x [fet clock p 1.5 $lat(delay_w) $lat(delay_l) {CLKM VDD CLKD} {CLK CLKM} {1 0}]
fet clock n [expr {$x + 0.2}] $lat(delay_w) $lat(delay_l) {CLKM VSS CLKD} {CLK CLKM} {0 1}
route clock

# reset pulse gate between the two gates of the set-reset latch, the left one mirrored;
# pins as in the kit's LEF
kitrow [expr {$cursor - 5.56}] {{sg13g2_nand2_1 h} 0.64 sg13g2_nor2_2 2.56 sg13g2_nand2_1 5.44} {
    SETN 1.125 1.685 -1  OUTP 1.6 2.6 2  OUTN 2.085 1.685 -3
    CLK 3.5 1.685 -1  CLKD 4.52 1.685 1  RST 5.08 1.7 -2
    OUTP 5.915 1.685 2  OUTN 6.4 2.6 -3  RESETN 6.875 1.685 1
}

finish hq_latch {VDD VSS INP INN CLK OUTP OUTN}

# second stage, the cascodes below the input pair and the loads below them, their outputs' ends
# at the output columns; vss runs between the outputs to keep their coupling low
start hq_second_stage {EN ENB IB VDD TAIL INP INN DN DP OUTN VSS OUTP} 3.0 5.75

band pair $stage(pair_w) {INP INN TAIL} {VDD DN TAIL DP}
pair pair 0 $stage(pair_w) $stage(pair_l) $stage(pair_units) TAIL {INP DN} {INN DP}
route pair

band cascode $stage(cascode_w) {VSS} {VDD DN OUTN DP OUTP}
set x [fet cascode p 1.5 $stage(cascode_w) 0.13 {OUTN DN OUTN} {VSS VSS} {1 0}]
fet cascode p $x $stage(cascode_w) 0.13 {OUTP DP OUTP} {VSS VSS} {0 1}
route cascode

loads [expr {$column(OUTP) + 0.5 - $stage(load_l) - 0.28}] $stage(load_w) $stage(load_l) $stage(load_pitch) OUTN OUTP

band bias $stage(bias_w) {EN ENB IB} {VDD ENB SWT TAIL}
set x [fet bias p 0 $stage(en_pw) 0.13 {ENB VDD} {EN} {1 0}]
set x [fet bias p $x $stage(bias_w) 0.13 {SWT VDD SWT} {ENB ENB} {0 0}]
fet bias p $x $stage(bias_w) $stage(mirror_l) {TAIL SWT TAIL SWT TAIL} {IB IB IB IB} {0 1}
route bias

band enable $stage(en_nw) {EN} {VSS ENB}
fet enable n 0 $stage(en_nw) 0.13 {VSS ENB} {EN}
route enable

finish hq_second_stage {VDD VSS INP INN OUTP OUTN IB EN}

# source and drain nets and gates of one row of the dac's source array
proc sources {pattern} {
    set letters $::dac(letters)
    set left {}
    set right {}
    if {[string index $pattern 0] eq "."} {
        set left [dict get $letters [string index $pattern 1]]
        set pattern [string range $pattern 2 end]
    }
    if {[string index $pattern end] eq "."} {
        set right [dict get $letters [string index $pattern end-1]]
        set pattern [string range $pattern 0 end-2]
    }

    # an end dummy is tied to the region beside it, so every dummy is shorted
    if {$left eq ""} {
        set sd {VSS VSS}
        set gates {VSS}
    } else {
        set sd [list $left $left VSS]
        set gates [list $left REF]
    }
    foreach letter [split $pattern ""] {
        lappend gates REF REF
        lappend sd [dict get $letters $letter] VSS
    }
    if {$right eq ""} {
        lappend gates VSS
        lappend sd VSS
    } else {
        lappend gates REF $right
        lappend sd $right $right
    }
    return [list $sd $gates]
}

# trim dac, the reference diode in the middle rows of the source array; each bit's switch gates,
# its three inverters' pins and its five columns share 2.5 um of width
start hq_trim_dac {IB BIASP REF VSS VDD VON VS
    TRIM0 GN0 S0 GP0 TRIMB0 TRIM1 GN1 S1 GP1 TRIMB1 TRIM2 GN2 S2 GP2 TRIMB2 TRIM3 GN3 S3 GP3 TRIMB3
    TRIM4 GN4 S4 GP4 TRIMB4 TRIM5 GN5 S5 GP5 TRIMB5 TRIM6 GN6 S6 GP6 TRIMB6 OUTN SF OUTP} $dac(columns)

set row 0
foreach pattern $dac(rows) {
    lassign [sources $pattern] sd gates
    set levels [concat REF [lsearch -all -inline -not [lsort -unique $gates] REF]]
    set nets [concat VSS [lsearch -all -inline -not [lsort -unique $sd] VSS]]
    band row$row $dac(unit_w) $levels $nets
    set right [fet row$row n 0 $dac(unit_w) $dac(unit_l) $sd $gates]
    route row$row
    tie row$row 1.0 [expr {$right - 1.6}]
    incr row
}

# switches two bits a diffusion under their columns, from one output through the even bit's source
# to the other and through the odd one's back; the last holds bit 6 and the dummy pair on SF.
# Every other diffusion has OUTP at its ends, so both outputs see the same diffusion and tracks,
# and the same gate of every diffusion shares a level.
band switch $dac(switch_w) {GN0|GP2|GN4|GP6 GP0|GN2|GP4|GN6 GP1|GN3|GP5 GN1|GP3|GN5 VSS VON} \
    {OUTN VSS OUTP S0|S4 S1|S5 S2|S6 S3|SF}
set taps {1 0}
set group 0
foreach {even odd} {S0 S1 S2 S3 S4 S5 S6 SF} {
    set bit [string index $even 1]
    set x [expr {$column(TRIM$bit) - 0.6 - 0.8 * [lindex $taps 0]}]
    if {$odd eq "SF"} {
        set gates [list GN$bit GP$bit VSS VON]
        set taps {0 1}
    } else {
        set gates [list GN$bit GP$bit GP[expr {$bit + 1}] GN[expr {$bit + 1}]]
    }
    set ends {OUTN OUTP}
    if {$group % 2} {
        set gates [concat {*}[lmap {first second} $gates {list $second $first}]]
        set ends {OUTP OUTN}
    }
    lassign $ends outer inner
    fet switch n $x $dac(switch_w) 0.13 [list $outer $even $inner $odd $outer] $gates $taps
    set taps {0 0}
    incr group
}
route switch

# reference from the always-on ibias line: the sink, the diode, the mirror into the array's
# reference diode and the copy that feeds the switches' gate level
band sink $dac(sink_w) {IB} {VSS BIASP}
fet sink n $dac(columns) $dac(sink_w) $dac(sink_l) {VSS BIASP} {IB}
route sink

band bias $dac(diode_w) {BIASP} {VDD BIASP REF VON}
set x [fet bias p $dac(columns) $dac(diode_w) $dac(diode_l) {BIASP VDD} {BIASP} {1 0}]
set x [fet bias p $x $dac(mirror_w) $dac(mirror_l) {VDD REF} {BIASP} {0 0}]
fet bias p $x $dac(diode_w) $dac(diode_l) {VDD VON} {BIASP} {0 1}
route bias

# gate level: the bit 6 switch's replica and the decoupling under it
band replica $dac(replica_w) {VON} {VSS VON VS}
set x [fet replica n $dac(columns) $dac(replica_w) 0.13 {VS VON} {VON} {1 0}]
fet replica n $x $dac(decap_w) $dac(decap_l) [lrepeat [expr {$dac(decap_fingers) + 1}] VSS] \
    [lrepeat $dac(decap_fingers) VON] {0 1}
route replica

# inverters under their bits' columns: the complements on VDD, then the gate drivers of the OUTP
# and the OUTN switches on VON; the gaps between cells carry the rails and the well
set base [expr {$column(TRIM0) - 0.07}]
set y [expr {$cursor - 5.05}]
foreach {rails inputs outputs} {
    {VSS VDD} TRIM TRIMB
    {VSS VON} TRIM GP
    {VSS VON} TRIMB GN
} {
    set cells {}
    set pins {}
    foreach bit {0 1 2 3 4 5 6} {
        set x [expr {$base + 2.5 * $bit}]
        lappend cells sg13g2_inv_1 $x
        lappend pins $inputs$bit [expr {$x + 0.47}] 1.685 -1 $outputs$bit [expr {$x + 0.97}] 2.6 1
    }
    kitrow $y $cells $pins $rails
    lassign $rails low high
    set right [expr {$base + 2.5 * 6 + 1.44}]
    rect m1 [expr {$column($low) - 0.25}] [expr {$y - 0.22}] $right [expr {$y + 0.22}]
    rect m1 [expr {$column($high) - 0.25}] [expr {$y + 3.56}] $right [expr {$y + 4.0}]
    rect nwell $base [expr {$y + 1.75}] $right [expr {$y + 4.17}]
    set y [expr {$y - $dac(row_pitch)}]
}

# 30 kohm under the gate level's replica, in two rppd halves right of the columns
set x1 [expr {$column(OUTP) + 2.0}]
set top [expr {$y + 3.0}]
set bottom [expr {$top - 1.2}]
lassign [rppd $x1 $top 0.5 $dac(headroom_l)] left_top right_top
lassign [rppd $x1 $bottom 0.5 $dac(headroom_l)] left_bottom right_bottom
rect m1 [expr {$right_top - 0.13}] $bottom [expr {$right_top + 0.13}] $top
via1 $left_top $top
track VS $left_top $top
via1 $left_bottom $bottom
track VSS $left_bottom $bottom

# magic writes no EXTBlock over a drawn rppd
property MASKHINTS_EXTBLOCK [list [expr {$x1 - 0.61}] [expr {$bottom - 0.43}] \
    [expr {$x1 + $dac(headroom_l) + 0.61}] [expr {$top + 0.43}]]

finish hq_trim_dac {VDD VSS OUTP OUTN IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6}

# poly resistor along y, its body from top down, contacted at both ends; returns the two contact heights
proc resistor {type x top w l} {
    set bottom [expr {$top - $l}]
    set h [expr {$w / 2}]
    rect poly [expr {$x - $h}] $top [expr {$x + $h}] [expr {$top + 0.43}]
    rect poly [expr {$x - $h}] [expr {$bottom - 0.43}] [expr {$x + $h}] $bottom
    rect $type [expr {$x - $h}] $bottom [expr {$x + $h}] $top
    set ends [list [expr {$top + 0.28}] [expr {$bottom - 0.28}]]
    foreach y $ends {
        rect m1 [expr {$x - $h + 0.02}] [expr {$y - 0.15}] [expr {$x + $h - 0.02}] [expr {$y + 0.15}]
        rect pc [expr {$x - $h + 0.07}] [expr {$y - 0.08}] [expr {$x + $h - 0.07}] [expr {$y + 0.08}]
    }
    return $ends
}

# sense bank: the level shifters of the three wide bits above one band of switches, each switch over
# its segment, and the segments' far ends on a wide VSN bus at the bottom
proc sense_bank {} {
    global bank band column cursor stripes well pin SD

    start hq_sense_bank {S4 select_4 switch_4 S0 S1 S2 S5 select_5 switch_5 S3 VDDB VSS S6 select_6 switch_6} \
        $bank(columns) 0.0 VDDB

    # level shifters, each bit under its own three columns
    foreach {name type w supply} [list pull_up p $bank(driver_pw) VDDB pull_down n $bank(driver_nw) VSS] {
        band $name $w {S4|S5|S6 select_4|select_5|select_6} [list $supply select_4|select_5|select_6 switch_4|switch_5|switch_6]
        set taps {1 0}
        foreach bit {4 5 6} fingers $bank(driver_fingers) {
            set sd [list select_$bit $supply]
            set gates [list S$bit]
            for {set i 1} {$i <= $fingers} {incr i} {
                lappend sd [expr {$i % 2 ? "switch_$bit" : $supply}]
                lappend gates select_$bit
            }
            set x [expr {$column(S$bit) - 1.2 - 0.8 * [lindex $taps 0]}]
            set right [expr {[fet $name $type $x $w 0.13 $sd $gates $taps] - 0.6}]
            set taps {0 0}
        }
        route $name
        if {$type eq "p"} {
            set y0 $band($name,y0)
            lappend well [expr {$column(S4) - 2.0}] $y0 $right [expr {$y0 + $w}]
        }
    }

    # switches, each over its segment and clear of the segment before
    band switch 4.0 {switch_6 switch_5 switch_4 S3 S2 S1 S0} {VSS segment_0|segment_1|segment_2|segment_3|segment_4|segment_5|segment_6}
    set y0 $band(switch,y0)
    set head [expr {$cursor - 0.35}]
    set device 0.0
    set edge -1.0
    set ends {}
    set blocks {}
    foreach bit {0 1 2 3 4 5 6} size $bank(switches) segment $bank(segments) {
        lassign $size w fingers
        lassign $segment type width l pieces
        switch $bit {
            0 - 4 { set taps {1 0} }
            6 { set taps {0 1} }
            default { set taps {0 0} }
        }
        set gate [expr {$bit < 4 ? "S$bit" : "switch_$bit"}]
        set sd {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend sd [expr {$i % 2 ? "segment_$bit" : "VSS"}]
        }
        set span [expr {$fingers * (0.13 + $SD) + $SD}]
        set pitch [expr {$width + 0.4}]
        set left [expr {max($device + 0.8 * [lindex $taps 0], $edge + 0.8 + ($width - $span) / 2)}]
        set device [fet switch n [expr {$left - 0.8 * [lindex $taps 0]}] $w 0.13 $sd [lrepeat $fingers $gate] $taps]
        set x [expr {$left + $span / 2}]
        set edge [expr {$x + $width / 2 + ($pieces - 1) * $pitch}]

        # sources cut along their length into the VSS sheet
        for {set i 0} {$i <= $fingers} {incr i 2} {
            set sx [expr {$left + $i * (0.13 + $SD) + $SD / 2}]
            rect via1 [expr {$sx - 0.1}] [expr {$y0 + 0.15}] [expr {$sx + 0.1}] [expr {$y0 + $w - 0.15}]
        }

        # pieces joined alternately at the bottom and the top, the first one's top on the drain strap
        set h [expr {$width / 2 - 0.02}]
        for {set i 0} {$i < $pieces} {incr i} {
            set px [expr {$x + $i * $pitch}]
            lassign [resistor $type $px [expr {$head - 0.28}] $width [expr {$l / $pieces}]] upper lower
            if {$i > 0} {
                set y [expr {$i % 2 ? $lower : $upper}]
                rect m1 [expr {$px - $pitch - $h}] [expr {$y - 0.15}] [expr {$px + $h}] [expr {$y + 0.15}]
            }
            if {$type eq "rppd"} {
                lappend blocks [expr {$px - $width / 2 - 0.18}] [expr {$lower - 0.33}] [expr {$px + $width / 2 + 0.18}] [expr {$upper + 0.33}]
            }
        }
        rect via1 [expr {$x - $h + 0.05}] [expr {$head - 0.1}] [expr {$x + $h - 0.05}] [expr {$head + 0.1}]
        rect via1 [expr {$px - $h + 0.05}] [expr {$lower - 0.1}] [expr {$px + $h - 0.05}] [expr {$lower + 0.1}]
        rect m2 [expr {min($left, $x - $h)}] [expr {$head - 0.15}] [expr {max($left + $span, $x + $h)}] [expr {$y0 - 0.76}]
        lappend ends [list $px $h $lower]
    }
    route switch

    # the sense current returns through the switches' sources, so VSS is a sheet over the band rather
    # than a track, and the segments' far ends reach down to a VSN bus in m2 and m3
    set xs [lmap stripe $stripes(switch) {lindex $stripe 1}]
    set x2 [expr {[max $xs] + 0.15}]
    rect m2 [expr {[min $xs] - 0.15}] [expr {$y0 - 0.45}] $x2 [expr {$band(switch,top) - 0.1}]
    set pin(VSS) [list m2 [expr {$x2 - 0.6}] [expr {$y0 + 1.0}] [expr {$x2 - 0.3}] [expr {$y0 + 1.3}]]

    set top [expr {[min [lmap end $ends {lindex $end 2}]] + 0.15}]
    set bottom [expr {$top - $bank(bus)}]
    foreach end $ends {
        lassign $end px h y
        rect m2 [expr {$px - $h}] $bottom [expr {$px + $h}] [expr {$y + 0.15}]
    }
    set x1 [expr {[lindex $ends 0 0] - [lindex $ends 0 1]}]
    set x2 [expr {$px + $h}]
    rect m2 $x1 $bottom $x2 $top
    rect m3 $x1 $bottom $x2 $top
    rect via2 [expr {$x1 + 0.1}] [expr {$bottom + 0.1}] [expr {$x2 - 0.1}] [expr {$top - 0.1}]
    set pin(VSN) [list m3 [expr {$x2 - 0.6}] [expr {$bottom + 0.5}] [expr {$x2 - 0.3}] [expr {$bottom + 0.8}]]

    # magic writes no EXTBlock over a drawn rppd
    property MASKHINTS_EXTBLOCK $blocks

    finish hq_sense_bank {VDDB VSS VSN S0 S1 S2 S3 S4 S5 S6}
}

sense_bank

quit -noprompt
