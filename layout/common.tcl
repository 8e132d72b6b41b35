drc off
crashbackups stop
snap internal

set metals {m1 m2 m3 m4 m5 m6 m7}

# how far a via area sits inside the metal that lands on it, Via1 to TopVia1
set via_inset {0.05 0.05 0.05 0.05 0.32}

proc um {value} {
    return [format %.3fum $value]
}

# a value on the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [on_grid [expr {min($x1, $x2)}]]] [um [on_grid [expr {min($y1, $y2)}]]] \
        [um [on_grid [expr {max($x1, $x2)}]]] [um [on_grid [expr {max($y1, $y2)}]]]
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

proc port_label {name layer x1 y1 x2 y2} {
    box [um [on_grid $x1]] [um [on_grid $y1]] [um [on_grid $x2]] [um [on_grid $y2]]
    label $name c $layer
    port make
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

# a p (substrate) or n (well) tie with contacts, on Metal1
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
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

# a via of level (1 is Via1, 5 is TopVia1) over the rectangle, with the
# metal pads below and above it
proc via {level x1 y1 x2 y2} {
    global metals
    set upper [expr {$level == 5 ? 0.35 : 0.1}]
    rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] \
        [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect [lindex $metals $level] [expr {$x1 - $upper}] [expr {$y1 - $upper}] \
        [expr {$x2 + $upper}] [expr {$y2 + $upper}]
    rect via$level $x1 $y1 $x2 $y2
}

# vias from metal bottom to metal top centred on x y, nx by ny cuts each
proc via_stack {x y bottom top {nx 1} {ny 1}} {
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level == 5} {
            set hx [expr {(0.42 * $nx + 0.42 * ($nx - 1)) / 2 + 0.1}]
            set hy [expr {(0.42 * $ny + 0.42 * ($ny - 1)) / 2 + 0.1}]
        } else {
            set hx [expr {(0.19 * $nx + 0.22 * ($nx - 1)) / 2 + 0.005}]
            set hy [expr {(0.19 * $ny + 0.22 * ($ny - 1)) / 2 + 0.005}]
        }
        via $level [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# a kit cell placed by its own origin
proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# finger geometry of the MOS generator, from the device's origin
proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}

proc diffusion_x {k nf l} {
    return [expr {($k - $nf / 2.0) * [finger_pitch $l]}]
}

proc gate_x {j nf l} {
    return [expr {($j + 0.5 - $nf / 2.0) * [finger_pitch $l]}]
}

proc pad_half {l} {
    return [expr {max(0.13, $l / 2.0 - 0.02)}]
}

# an sg13_lv MOS cell with gate contacts at both ends and no guard ring
proc mos {type w l nf args} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        guard 0 viagate 0 topc 1 botc 1 {*}$args]
}

# Nets of the diffusions and gates of two devices A and B of n fingers each,
# which share their source S, with a dummy D at each end.  An even n is drawn
# in two-finger units around a drain, ordered ABBA.  An odd n cannot end on a
# source, so the drains of A and B alternate and each end is a drain.
proc pair_pattern {n} {
    set diffusions {}
    for {set k 0} {$k <= 2 * $n} {incr k} {
        if {$n % 2 == 1} {
            set source [expr {$k % 2 == 1}]
            set device [expr {($k / 2) % 2 == 0 ? "A" : "B"}]
        } else {
            set source [expr {$k % 2 == 0}]
            set device [expr {(($k - 1) / 2) % 4 in {0 3} ? "A" : "B"}]
        }
        lappend diffusions [expr {$source ? "S" : $device}]
    }
    set diffusions [list [lindex $diffusions 0] {*}$diffusions [lindex $diffusions end]]
    set gates [list D]
    for {set j 1} {$j <= 2 * $n} {incr j} {
        set left [lindex $diffusions $j]
        lappend gates [expr {$left eq "S" ? [lindex $diffusions [expr {$j + 1}]] : $left}]
    }
    lappend gates D
    return [list $diffusions $gates]
}

# m3 bands across the stripes, as name, lower and upper y from the origin;
# a height of 0 fills the stripes
proc bands {w names {height 0}} {
    set top [expr {$w / 2.0 - 0.08}]
    set count [llength $names]
    if {$height == 0} {
        set gap 0.3
        set height [expr {(2 * $top - $gap * ($count - 1)) / $count}]
    } else {
        set gap [expr {(2 * $top - $height * $count) / ($count - 1)}]
    }
    set result {}
    set y [expr {-$top}]
    foreach name $names {
        lappend result $name $y [expr {$y + $height}]
        set y [expr {$y + $height + $gap}]
    }
    return $result
}

proc band {band_list name} {
    foreach {key lower upper} $band_list {
        if {$key eq $name} {
            return [list $lower $upper]
        }
    }
    error "no band $name"
}

proc band_y {y0 band_list name} {
    lassign [band $band_list $name] lower upper
    return [expr {$y0 + ($lower + $upper) / 2.0}]
}

# each diffusion's Metal2 stripe to the band of its net
proc join_stripes {x0 y0 l nf nets band_list} {
    set x1 [expr {$x0 + [diffusion_x 0 $nf $l] - 0.3}]
    set x2 [expr {$x0 + [diffusion_x $nf $nf $l] + 0.3}]
    foreach {name lower upper} $band_list {
        rect m3 $x1 [expr {$y0 + $lower}] $x2 [expr {$y0 + $upper}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + [diffusion_x $k $nf $l]}]
        lassign [band $band_list [lindex $nets $k]] lower upper
        rect via2 [expr {$x - 0.1}] [expr {$y0 + $lower + 0.05}] \
            [expr {$x + 0.1}] [expr {$y0 + $upper - 0.05}]
    }
}

# Gate pads to an m1 bus above and, when gates are listed for it, one
# below.  Every pad grows outward to the minimum Metal1 area, and those
# listed reach their side's bus; the others stop gap um short of it (wide
# pads of a long gate need 0.22 um, M1.e).  Returns the lower and upper y of
# the bottom bus, then of the top bus.
proc gate_buses {x0 y0 w l nf top_gates bottom_gates {gap 0.2}} {
    set pad [expr {$w / 2.0 + 0.22}]
    set half [pad_half $l]
    set inner [expr {$pad + 0.28 + $gap}]
    set outer [expr {$inner + 0.4}]
    set x1 [expr {$x0 + [gate_x 0 $nf $l] - $half}]
    set x2 [expr {$x0 + [gate_x [expr {$nf - 1}] $nf $l] + $half}]
    rect m1 $x1 [expr {$y0 + $inner}] $x2 [expr {$y0 + $outer}]
    if {[llength $bottom_gates] > 0} {
        rect m1 $x1 [expr {$y0 - $inner}] $x2 [expr {$y0 - $outer}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$x0 + [gate_x $j $nf $l]}]
        foreach side {1 -1} gates [list $top_gates $bottom_gates] {
            set reach [expr {$j in $gates ? $inner : $pad + 0.28}]
            rect m1 [expr {$x - $half}] [expr {$y0 + $side * ($pad - 0.08)}] \
                [expr {$x + $half}] [expr {$y0 + $side * $reach}]
        }
    }
    return [list [expr {$y0 - $outer}] [expr {$y0 - $inner}] \
        [expr {$y0 + $inner}] [expr {$y0 + $outer}]]
}

# a dummy's top pad to the stripe of diffusion k beside it
proc tie_dummy {x0 y0 w l nf j k} {
    set xd [expr {$x0 + [diffusion_x $k $nf $l]}]
    set xg [expr {$x0 + [gate_x $j $nf $l]}]
    set reach [expr {max(0.15, abs($xg - $xd) - [pad_half $l] + 0.05)}]
    set sign [expr {$xg > $xd ? 1 : -1}]
    rect m1 [expr {$xd - $sign * 0.15}] [expr {$y0 + $w / 2.0 - 0.2}] \
        [expr {$xd + $sign * $reach}] [expr {$y0 + $w / 2.0 + 0.5}]
}

# interdigitated pair with bands A, S and B; returns the buses and the bands
proc draw_pair {type x0 y0 w l n} {
    lassign [pair_pattern $n] diffusions gates
    set nf [expr {2 * $n + 2}]
    place [mos $type $w $l $nf] $x0 $y0
    set band_list [bands $w {A S B} 0.8]
    join_stripes $x0 $y0 $l $nf $diffusions $band_list
    set top {}
    set bottom {}
    for {set j 1} {$j <= 2 * $n} {incr j} {
        if {[lindex $gates $j] eq "A"} {
            lappend top $j
        } else {
            lappend bottom $j
        }
    }
    set buses [gate_buses $x0 $y0 $w $l $nf $top $bottom]
    tie_dummy $x0 $y0 $w $l $nf 0 0
    tie_dummy $x0 $y0 $w $l $nf [expr {$nf - 1}] $nf
    return [list $buses $band_list]
}

# lower left corner to the origin, then the drc count and the gds
proc close_cell {cell} {
    select top cell
    set extent [box values]
    select area
    move to 0 0
    select top cell
    puts "$cell: [box values], drawn at $extent"
    writeall force
    finish_cell $cell
}
