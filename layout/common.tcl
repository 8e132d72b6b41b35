drc off
crashbackups stop
snap internal

set metals {m1 m2 m3 m4 m5 m6 m7}

# how far a via area sits inside the metal that lands on it, Via1 to TopVia1
set via_inset {0.05 0.05 0.05 0.05 0.32}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# metal from level bottom to level top (1 is Metal1, 6 is TopMetal1) over
# the rectangle, with the vias between them
proc stack {bottom top x1 y1 x2 y2} {
    global metals via_inset
    for {set level $bottom} {$level <= $top} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        set inset [lindex $via_inset [expr {$level - 1}]]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# a kit device from the sg13g2 generators, with its own origin at x y;
# orient (0, 90, 180, 270, h or v) is taken out of the generator's parameters
proc device {generator name x y args} {
    set orient 0
    if {[dict exists $args orient]} {
        set orient [dict get $args orient]
        set args [dict remove $args orient]
    }
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set definition [instance list celldef $name]
    delete
    set use [getcell $definition $orient child 0 0 parent [um $x] [um $y]]
    select cell $use
    identify $name
    select clear
    return $name
}

# a new top cell; a .mag of the same name left in the folder would be
# loaded and drawn over, and an old GDS would hide a script that stopped
proc start_cell {cell} {
    file delete -force $cell.mag $cell.gds
    load $cell
}

proc pin {name level x1 y1 x2 y2} {
    global metals
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c [lindex $metals [expr {$level - 1}]]
    port make
}

# substrate tie strip on Metal1, a p+ diffusion with contacts along it
proc ptap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# substrate tie ring on Metal1 around the rectangle, width wide
proc ptap_ring {x1 y1 x2 y2 width} {
    ptap_strip $x1 $y1 $x2 [expr {$y1 + $width}]
    ptap_strip $x1 [expr {$y2 - $width}] $x2 $y2
    ptap_strip $x1 $y1 [expr {$x1 + $width}] $y2
    ptap_strip [expr {$x2 - $width}] $y1 $x2 $y2
}

# well tie strip in its own nwell
proc ntap_strip {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# source and drain strips of a multi-finger device centred on x, numbered
# from 0 at the left
proc strip_x {x fingers pitch index} {
    return [expr {$x + ($index - $fingers / 2.0) * $pitch}]
}

# Metal1 to Metal3 on every other strip, from strip first, between y1 and
# y2. The devices are drawn without Metal2 on their strips, which would
# double the coupling between neighbouring sources and drains.
proc strips_up {x fingers pitch first y1 y2} {
    for {set index $first} {$index <= $fingers} {incr index 2} {
        set center [strip_x $x $fingers $pitch $index]
        rect m2 [expr {$center - 0.1}] [expr {$y1 - 0.05}] [expr {$center + 0.1}] [expr {$y2 + 0.05}]
        rect via1 [expr {$center - 0.1}] $y1 [expr {$center + 0.1}] $y2
        rect via2 [expr {$center - 0.1}] $y1 [expr {$center + 0.1}] $y2
    }
}

proc finish_cell {cell} {
    select top cell
    drc on
    drc check
    drc catchup
    set found [drc listall why]
    set errors 0
    foreach {rule boxes} $found {
        incr errors [llength $boxes]
        puts "magic drc: $rule ([llength $boxes]), first at [lindex $boxes 0]"
    }
    puts "magic drc: $errors errors in $cell"
    gds write $cell
}
