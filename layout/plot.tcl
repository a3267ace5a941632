# generates doc/layout_hq_core.png from the drawn cells in build/layout

set cells {hq_preamp hq_second_stage hq_trim_dac hq_latch hq_sense_bank}
set scale 8.0
set gap 3.0
set image doc/layout_hq_core.png
set work build/layout/plot

# fill colours, drawn in this order and blended half and half
set colours {
    nwell     {200 200 160}
    diff      {60 170 60}
    resistor  {120 60 60}
    poly      {220 40 40}
    metal1    {40 80 220}
    metal2    {200 60 200}
    metal3    {40 190 190}
}

proc kind {type} {
    switch -regexp -- $type {
        {^nwell} { return nwell }
        {res$} { return resistor }
        {^poly} { return poly }
        {diff|fet|mos|tap|sub} { return diff }
        {^metal1|^m1} { return metal1 }
        {^via1|^metal2} { return metal2 }
        {^via2|^metal3} { return metal3 }
    }
    return ""
}

file mkdir $work
units microns
drc off
foreach cell $cells {
    gds read build/layout/$cell.gds
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    save $work/${cell}_flat.mag
}

# rectangles of every cell, in um, side by side
set rects {}
set left 0.0
set top 0.0
foreach cell $cells {
    set file [open $work/${cell}_flat.mag]
    set text [read $file]
    close $file
    regexp {magscale (\d+) (\d+)} $text -> num den
    set unit [expr {0.01 * $num / $den}]
    set layer ""
    set own {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set group [kind $layer]
            if {$group ne ""} {
                lappend own $group [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]
            }
        }
    }
    set xs {}
    set ys {}
    foreach {group x1 y1 x2 y2} $own {
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set ymax [tcl::mathfunc::max {*}$ys]
    foreach {group x1 y1 x2 y2} $own {
        lappend rects $group [expr {$x1 - $xmin + $left}] [expr {$ymax - $y2}] [expr {$x2 - $xmin + $left}] [expr {$ymax - $y1}]
    }
    set left [expr {$left + [tcl::mathfunc::max {*}$xs] - $xmin + $gap}]
    set top [expr {max($top, $ymax - [tcl::mathfunc::min {*}$ys])}]
}

# raster, one list of rgb triples a row
set width [expr {int(ceil(($left - $gap) * $scale)) + 1}]
set height [expr {int(ceil($top * $scale)) + 1}]
set blank [lrepeat $width {255 255 255}]
set pixels [lrepeat $height $blank]
foreach {group colour} $colours {
    lassign $colour r g b
    foreach {name x1 y1 x2 y2} $rects {
        if {$name ne $group} continue
        set c1 [expr {int($x1 * $scale)}]
        set c2 [expr {int($x2 * $scale)}]
        set r1 [expr {int($y1 * $scale)}]
        set r2 [expr {int($y2 * $scale)}]
        for {set row $r1} {$row < $r2} {incr row} {
            set line [lindex $pixels $row]
            for {set col $c1} {$col < $c2} {incr col} {
                lassign [lindex $line $col] pr pg pb
                lset line $col [list [expr {($pr + $r) / 2}] [expr {($pg + $g) / 2}] [expr {($pb + $b) / 2}]]
            }
            lset pixels $row $line
        }
    }
}

# png written directly: filter byte 0 on every row, one zlib stream
proc chunk {channel type data} {
    puts -nonewline $channel [binary format I [string length $data]]
    puts -nonewline $channel $type$data
    puts -nonewline $channel [binary format I [zlib crc32 $type$data]]
}
set raw ""
foreach line $pixels {
    append raw [binary format c 0] [binary format c* [concat {*}$line]]
}
set channel [open $image wb]
puts -nonewline $channel [binary format c8 {137 80 78 71 13 10 26 10}]
chunk $channel IHDR [binary format IIccccc $width $height 8 2 0 0 0]
chunk $channel IDAT [zlib compress $raw 9]
chunk $channel IEND ""
close $channel
puts "$image: $width x $height"

quit -noprompt
