source [file join [file dirname [info script]] common.tcl]

start_cell bias

# wires by net, for the crossing check at the end: layer net x1 y1 x2 y2
set wires {}

proc wire {layer net x1 y1 x2 y2} {
    global wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# rows
proc row_top {y h levels} {
    return [expr {$y + $h / 2.0 + 0.35 + 0.6 * $levels}]
}

proc row_bottom {y h} {
    return [expr {$y - $h / 2.0 - 1.35}]
}

proc tap_y {y h} {
    return [expr {$y - $h / 2.0 - 1.1}]
}

# substrate or well tie strip under a row
proc row_tap {kind x1 x2 y h} {
    global tap_right
    set center [tap_y $y $h]
    set tap_right($kind) [expr {max($x2, [info exists tap_right($kind)] ? $tap_right($kind) : 0)}]
    tap $kind $x1 [expr {$center - 0.2}] $x2 [expr {$center + 0.2}]
}

# A MOS of nf fingers w wide centred on x y, in a row whose widest finger is
# h. nets names each diffusion from the left. The nets in up reach Metal3
# bars above the gate bus, a level each, and those in down a bar below. The
# gate bus is stacked up to Metal4 at its left end. A source on vss or vdd is
# tied to the row's tap strip.
proc fet {name type w l nf x y h gate nets up down {diode 0}} {
    global bar gate_at
    # The generator widens a finger under 0.3 um to fit its contacts and
    # puts its gate contact too close to them (M1.b), so such a gate gets its
    # own contact further up, and the contacts' Metal1 is grown (M1.d).
    set narrow [expr {$w < 0.3 ? 0.03 : 0.0}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        guard 0 viagate 0 topc [expr {$narrow > 0 ? 0 : 1}] botc 0]
    place $cell $x $y
    if {$narrow > 0} {
        set bus [expr {$y + 0.4}]
        rect poly [expr {$x - $l / 2.0}] [expr {$y - 0.03}] [expr {$x + $l / 2.0}] [expr {$bus + 0.23}]
        rect pc [expr {$x - 0.08}] $bus [expr {$x + 0.08}] [expr {$bus + 0.16}]
        foreach k {0 1} {
            set xk [expr {$x + ($k ? 1 : -1) * ($l / 2.0 + 0.22)}]
            rect m1 [expr {$xk - 0.15}] [expr {$y - 0.35}] [expr {$xk + 0.15}] [expr {$y + 0.005}]
        }
    } else {
        set bus [expr {$y + $w / 2.0 + 0.14}]
    }
    set xg [expr {$x + [diffusion_x 0 $nf $l] - $narrow - 0.55}]
    set yg [expr {$bus + 0.08}]
    rect m1 [expr {$xg - 0.2}] $bus [expr {$x + [gate_x [expr {$nf - 1}] $nf $l] + 0.3}] \
        [expr {$bus + 0.16}]
    via_stack $xg $yg 1 4
    set gate_at($name) [list $xg $yg]
    lappend ::wires [list m4 $gate [expr {$xg - 0.2}] [expr {$yg - 0.2}] \
        [expr {$xg + 0.2}] [expr {$yg + 0.2}]]

    foreach side {up down} list [list $up $down] {
        set level 0
        foreach net $list {
            if {$side eq "up"} {
                set y1 [expr {$y + $h / 2.0 + 0.65 + 0.6 * $level}]
                set y2 [expr {$y1 + 0.3}]
                set end $y2
            } else {
                set y2 [expr {$y - $h / 2.0 - 0.35 - 0.6 * $level}]
                set y1 [expr {$y2 - 0.3}]
                set end $y1
            }
            set xs {}
            for {set k 0} {$k <= $nf} {incr k} {
                if {[lindex $nets $k] ne $net} {
                    continue
                }
                set xk [expr {$x + [diffusion_x $k $nf $l] + ($k == 0 ? -$narrow : 0) \
                    + ($k == $nf ? $narrow : 0)}]
                lappend xs $xk
                rect m2 [expr {$xk - 0.1}] $y [expr {$xk + 0.1}] $end
                rect via2 [expr {$xk - 0.1}] [expr {$y1 + 0.05}] [expr {$xk + 0.1}] [expr {$y2 - 0.05}]
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            # a diode's gate joins its first bar above
            if {$diode && $side eq "up" && $level == 0} {
                set x1 [expr {$xg - 0.2}]
                rect m3 [expr {$xg - 0.2}] $yg [expr {$xg + 0.2}] $y1
            }
            wire m3 $net $x1 $y1 $x2 $y2
            set bar($name,$net) [list $x1 $y1 $x2 $y2]
            if {$side eq "down" && $level == 0 && $net in {vss vdd}} {
                set xt [lindex $xs 0]
                set yt [tap_y $y $h]
                via_stack $xt $yt 1 3
                rect m3 [expr {$xt - 0.2}] $yt [expr {$xt + 0.2}] $y1
            }
            incr level
        }
    }
}

# the usual device: sources on even diffusions down, drains on odd ones up
proc mosfet {name type w l nf x y h gate source drain {diode 0}} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    fet $name $type [expr {$w / double($nf)}] $l $nf $x $y $h $gate $nets \
        [list $drain] [list $source] $diode
}

# devices left to right from x0 along a row, as {name type w l nf gate
# source drain diode}, with room between them for the gate stacks; returns
# the row's right end
proc place_row {x0 y h devices} {
    set x [expr {$x0 + 0.75}]
    foreach device $devices {
        lassign $device name type w l nf gate source drain diode
        if {$diode eq ""} {
            set diode 0
        }
        set center [expr {$x + $nf * [finger_pitch $l] / 2.0}]
        mosfet $name $type $w $l $nf $center $y $h $gate $source $drain $diode
        set x [expr {$x + $nf * [finger_pitch $l] + 1.6}]
    }
    return [expr {$x - 0.75}]
}

# a via from a bar up to Metal4 at a fraction of the bar, or at x beyond 1
proc drop {name net {where 0.5}} {
    global bar
    lassign $bar($name,$net) x1 y1 x2 y2
    if {$where <= 1.0} {
        set x [expr {$x1 + 0.2 + $where * ($x2 - $x1 - 0.4)}]
    } else {
        set x $where
        rect m3 [expr {min($x1, $x - 0.25)}] $y1 [expr {max($x2, $x + 0.25)}] $y2
    }
    set y [expr {($y1 + $y2) / 2.0}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    return [list $x $y]
}

proc gate_of {name} {
    global gate_at
    return $gate_at($name)
}

# Metal4 from each point to the trunk at y, a Metal5 trunk along them
proc route {net y points} {
    set xs {}
    foreach point $points {
        lassign $point x yp
        lappend xs $x
        wire m4 $net [expr {$x - 0.2}] $yp [expr {$x + 0.2}] $y
        via_stack $x $y 4 5
    }
    wire m5 $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# Metal4 from a point straight up or down to y
proc riser {net point y} {
    lassign $point x yp
    wire m4 $net [expr {$x - 0.2}] $yp [expr {$x + 0.2}] $y
    return [list $x $y]
}

# wires of two nets that touch or come closer than the spacing
proc check_wires {} {
    global wires
    set count [llength $wires]
    set found 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] layer net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other net2 bx1 by1 bx2 by2
            if {$other ne $layer || $net2 eq $net} {
                continue
            }
            if {$ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
                puts "bias: $layer $net at $ax1 $ay1 $ax2 $ay2 meets $net2 at $bx1 $by1 $bx2 $by2"
                incr found
            }
        }
    }
    puts "bias: $found wire conflicts"
}

# devices in columns from x0, as {nmos pmos}, the two of a column centred on
# one x so that an inverter's gates and drains line up; {} leaves a side empty
proc place_columns {x0 ny nh py ph columns} {
    set x [expr {$x0 + 0.75}]
    foreach column $columns {
        set width 0
        foreach device $column {
            if {$device ne {}} {
                lassign $device name type w l nf
                set width [expr {max($width, $nf * [finger_pitch $l])}]
            }
        }
        set center [expr {$x + $width / 2.0}]
        foreach device $column y [list $ny $py] h [list $nh $ph] {
            if {$device ne {}} {
                lassign $device name type w l nf gate source drain diode
                if {$diode eq ""} {
                    set diode 0
                }
                mosfet $name $type $w $l $nf $center $y $h $gate $source $drain $diode
            }
        }
        set x [expr {$x + $width + 1.6}]
    }
    return [expr {$x - 0.75}]
}

# pmos devices a and b on one gate with shared sources on vdd and their
# drains in ABBA order, n drains of each
proc mirror_row {name x y h w l gate a b n diode} {
    set nets {}
    set nf [expr {4 * $n}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            lappend nets vdd
        } else {
            lappend nets [expr {(($k - 1) / 2) % 4 in {0 3} ? $a : $b}]
        }
    }
    set center [expr {$x + 0.75 + $nf * [finger_pitch $l] / 2.0}]
    fet $name pmos $w $l $nf $center $y $h $gate $nets [list $a $b] {vdd} $diode
    return [expr {$center + $nf * [finger_pitch $l] / 2.0 + 0.85}]
}

# resistors, as name kind w l, placed by the centre of their body; a turned
# one lies along x. Head a is the lower or left one.
proc resistor {name kind w l x y {turned 0}} {
    global head
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $l guard 0 bar 0]
    set reach [expr {$l / 2.0 + 0.24}]
    if {$turned} {
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell 90 child 0 0 parent [um $x] [um $y]
        set head($name,a) [list [expr {$x - $reach}] $y]
        set head($name,b) [list [expr {$x + $reach}] $y]
    } else {
        place $cell $x $y
        set head($name,a) [list $x [expr {$y - $reach}]]
        set head($name,b) [list $x [expr {$y + $reach}]]
    }
}

# a head up to metal top
proc head_up {name end {top 4}} {
    global head
    lassign $head($name,$end) x y
    via_stack $x $y 2 $top
    return [list $x $y]
}

# Metal2 between two heads at one height
proc head_link {first second} {
    global head
    lassign $head($first) x1 y
    lassign $head($second) x2
    rect m2 [expr {$x1 - 0.43}] [expr {$y - 0.185}] [expr {$x2 + 0.43}] [expr {$y + 0.185}]
}

# a point on a column riser at y
proc on_column {point y} {
    return [list [lindex $point 0] $y]
}

# a bar out to x on a spine
proc bar_out {name net x} {
    global bar
    lassign $bar($name,$net) x1 y1 x2 y2
    wire m3 $net $x2 $y1 [expr {$x + 0.2}] $y2
    via_stack $x [expr {($y1 + $y2) / 2.0}] 3 4
    return [expr {($y1 + $y2) / 2.0}]
}

# a spine on Metal4 over the heights ys
proc spine {net x args} {
    wire m4 $net [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$args] - 0.2}] [expr {$x + 0.2}] \
        [expr {[tcl::mathfunc::max {*}$args] + 0.2}]
}

# a port label on a point
proc pin_on {name layer point} {
    lassign $point x y
    pin $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# rows, bottom to top
set ring 0.8
set left 3.6
set y [expr {$ring + 0.6}]

# constant-gm core nmos: each row is M15, M14, M15, so that the two halves
# of M14 sit at the centre of M15's four
set h 1.2
set core_rows {}
foreach half {a b} outer {c d} extra {{M46 nmos 2.4 0.13 2 vcn vss vc} {M21 nmos 0.6 0.13 1 vcn vss sx}} {
    set y [expr {$y + $h / 2.0 + 1.35}]
    set right [place_row $left $y $h [list \
        [list M15$half nmos 28.8 0.13 24 vcn ns vpd] \
        [list M14$half nmos 7.2 0.13 6 vcn vss vcn 1] \
        [list M15$outer nmos 28.8 0.13 24 vcn ns vpd] \
        $extra]]
    row_tap p 0.0 $right $y $h
    lappend core_rows $y
    set core_right $right
    set y [expr {[row_top $y $h 1] + 0.4}]
}

# cascode and the tail units
set h 5.0
set y [expr {$y + $h / 2.0 + 1.35}]
set tail_row $y
set right [place_row $left $y $h {
    {M44 nmos 120 1.0 24 vcn vpd vpg}
    {M6 nmos 10 0.5 2 iref vss irefs}
    {M10 nmos 5 0.5 1 iref vss nref}
    {M25 nmos 5 0.5 1 vbn vss nt}
    {M27 nmos 8.5 0.5 2 vbn vss vbp}
}]
row_tap p 0.0 $right $y $h
set y [row_top $y $h 1]

# switches, clamps and the inverters, nmos below and pmos above with a gap
# of trunk tracks between them
set track_names {enb eni vt irefd vcn sx vc vbd vbn vpg vpi iref vb}
set h 4.0
set ny [expr {$y + 0.4 + $h / 2.0 + 1.35}]
set gap_bottom [row_top $ny $h 1]
set py [expr {$gap_bottom + 0.9 * [llength $track_names] + $h / 2.0 + 1.35}]
set right [place_columns $left $ny $h $py $h {
    {{M2 nmos 0.5 0.13 1 en vss enb} {M1 pmos 1 0.13 1 en vdd enb}}
    {{M4 nmos 0.5 0.13 1 enb vss eni} {M3 pmos 1 0.13 1 enb vdd eni}}
    {{M9 nmos 0.5 0.13 1 enb vss vbi} {M29 pmos 0.5 0.13 1 eni vdd vbp}}
    {{M8 nmos 1 0.13 1 eni vbi iref} {M7 pmos 4 0.13 1 eni vdd iref}}
    {{M5 nmos 4 0.13 1 eni irefs irefd} {}}
    {{M11 nmos 1 0.13 1 eni nref vpi} {M13 pmos 0.5 0.13 1 eni vdd vpi}}
    {{M18 nmos 0.5 0.13 1 enb vss vcn} {M19 pmos 0.5 0.13 1 eni vdd vpg}}
    {{M26 nmos 1 0.13 1 enb vss vbn} {}}
    {{M45 nmos 2.2 0.13 1 vc nt vbn} {M28 pmos 8 0.13 2 vbp vdd vbp 1}}
    {{M31 nmos 1.25 0.13 1 vbd vss vbd 1} {}}
    {{M22 nmos 0.5 0.13 1 enb vss sx} {}}
    {{M23 nmos 1 1.0 1 sx vss vpg} {}}
    {{M34 nmos 1 0.13 1 enb vss vt} {M35 pmos 0.15 1.0 1 ta vdd vt}}
    {{M37 nmos 0.5 0.5 1 vt vss ta} {M36 pmos 1 0.5 1 vt vdd ta}}
    {{M39 nmos 0.5 0.13 1 ta vss tb} {M38 pmos 1 0.13 1 ta vdd tb}}
    {{M41 nmos 1 0.13 1 tb vss st} {M40 pmos 2 0.13 1 tb vdd st}}
    {{M43 nmos 1 0.13 1 st vss stb} {M42 pmos 2 0.13 1 st vdd stb}}
    {{} {M20 pmos 4 2.0 4 vpi vdd sx}}
    {{} {M32 pmos 1 2.0 1 vpi vdd vtm}}
    {{} {M33 pmos 1 2.0 1 vpi vtm vt}}
}]
set logic_right $right
row_tap p 0.0 $right $ny $h
row_tap n [expr {$ring + 1.4}] $right $py $h
set p_bottom [row_bottom $py $h]
set y [row_top $py $h 1]

# the iref mirror's diode
set h 1.0
set y [expr {$y + 0.4 + $h / 2.0 + 1.35}]
set right [place_row $left $y $h {
    {M12 pmos 25 2.0 25 vpi vdd vpi 1}
}]
row_tap n [expr {$ring + 1.4}] $right $y $h
set y [row_top $y $h 1]

# core mirror M16 and M17 in four rows, then M24 and M30
set h 5.0
set mirror_rows {}
foreach row {1 2 3 4 5} {
    set y [expr {$y + 0.4 + $h / 2.0 + 1.35}]
    if {$row < 5} {
        set right [mirror_row M16_17_$row $left $y $h $h 2.0 vpg vpg vcn 6 1]
    } else {
        set right [mirror_row M24_30 $left $y $h $h 2.0 vpg vbn vb 4 0]
    }
    row_tap n [expr {$ring + 1.4}] $right $y $h
    lappend mirror_rows $y
    set y [row_top $y $h 2]
}
set p_top $y

# one well over the pmos rows, with a well tie down its left side
set well_left [expr {$ring + 1.1}]
set p_right [expr {$tap_right(n) + 0.3}]
rect nwell $well_left [expr {$p_bottom - 0.3}] $p_right [expr {$p_top - 0.2}]
tap n [expr {$ring + 1.4}] $p_bottom [expr {$ring + 2.0}] [expr {$p_top - 0.5}]

# core resistors R2 and R5 side by side right of the core rows, ns on their
# left heads and vss down to the ring
set resistor_y [expr {([lindex $core_rows 0] + [lindex $core_rows 1]) / 2.0}]
set x [expr {$core_right + 2.0 + 9.95 / 2.0 + 0.43}]
resistor R2 rppd 6 9.95 $x $resistor_y 1
resistor R5 rhigh 6 5.23 [expr {$x + 9.95 / 2.0 + 2.3 + 5.23 / 2.0}] $resistor_y 1
foreach name {R2 R5} {
    lassign $head($name,b) x
    rect m1 [expr {$x - 0.145}] [expr {$ring - 0.1}] [expr {$x + 0.145}] [expr {$resistor_y - 2.9}]
}

# tracks in the gap between the logic rows
set index 0
foreach name $track_names {
    set track($name) [expr {$gap_bottom + 0.45 + 0.9 * $index}]
    incr index
}

# spines right of the rows
set index 0
foreach name {vpg vcn vbn sx vc vbp vb iref} {
    set spine($name) [expr {$tap_right(n) + 0.9 + 0.7 * $index}]
    incr index
}

# R4, R3 and R1 right of the spines, across the gap
set resistor_x [expr {$spine(iref) + 1.8}]
set gap_middle $track(vbd)
resistor R4a rppd 1 6 $resistor_x $gap_middle
resistor R4b rppd 1 6 [expr {$resistor_x + 2.0}] $gap_middle
resistor R3a rppd 1 9.1 [expr {$resistor_x + 4.0}] $gap_middle
resistor R3b rppd 1 9.1 [expr {$resistor_x + 6.0}] $gap_middle
resistor R1 rppd 1 9.7 [expr {$resistor_x + 8.0}] $gap_middle
head_link R4a,a R4b,a
head_link R3a,b R3b,b

# vdd to R4 through the pmos logic row's well tie
lassign $head(R4a,b) x y
set well_tie [tap_y $py 4.0]
rect m1 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$well_tie + 0.2}]
rect m1 [expr {$logic_right - 1.0}] [expr {$well_tie - 0.2}] [expr {$x + 0.3}] [expr {$well_tie + 0.2}]

# the window capacitor right of the mirror rows, vss on its lower plate
set cap_side 35.0
set cap_x [expr {$resistor_x - 0.5 + $cap_side / 2.0 + 0.6}]
set cap_y [lindex $mirror_rows 2]
place [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side] $cap_x $cap_y

# routing: trunks on Metal5, risers and spines on Metal4
set core1 [lindex $core_rows 0]
set core2 [lindex $core_rows 1]

# trunks over the core and tail rows, each at its own height
set low(vc) [expr {$core1 + 0.15}]
set low(ns) [expr {($core1 + $core2) / 2.0}]
set low(vcn) [lindex [gate_of M15b] 1]
set low(vpd) [expr {$tail_row - 3.75}]
set low(sx) [expr {$tail_row - 2.95}]
set low(vbp) [expr {$tail_row - 2.15}]
set low(vbn) [expr {$tail_row - 1.35}]
set low(iref) [expr {$tail_row - 0.55}]
set low(nt) [expr {$tail_row + 0.25}]
set low(nref) [expr {$tail_row + 1.05}]
set low(irefs) [expr {$tail_row + 1.85}]
set low(vpg) [expr {$tail_row + 3.65}]

route ns $low(ns) [list [drop M15a ns 0.1] [drop M15c ns 0.1] [drop M15b ns 0.1] \
    [drop M15d ns 0.1] [head_up R2 a 5] [head_up R5 a 5]]
route vcn $low(vcn) [list [gate_of M15a] [gate_of M14a] [gate_of M15c] [gate_of M46] \
    [gate_of M15b] [gate_of M14b] [gate_of M15d] [gate_of M21] [gate_of M44] \
    [list $spine(vcn) $low(vcn)]]
route vpd $low(vpd) [list [drop M15a vpd 0.9] [drop M15c vpd 0.9] [drop M15b vpd 0.9] \
    [drop M15d vpd 0.9] [drop M44 vpd 0.5]]
route vc $low(vc) [list [drop M46 vc 0.5] [list $spine(vc) $low(vc)]]
route sx $low(sx) [list [drop M21 sx 0.5] [list $spine(sx) $low(sx)]]
route vbp $low(vbp) [list [drop M27 vbp 0.5] [list $spine(vbp) $low(vbp)]]
route vbn $low(vbn) [list [gate_of M25] [gate_of M27] [list $spine(vbn) $low(vbn)]]
route iref $low(iref) [list [gate_of M6] [gate_of M10] [list $spine(iref) $low(iref)]]
route nt $low(nt) [list [drop M25 nt 0.5] [drop M45 nt 0.5]]
route nref $low(nref) [list [drop M10 nref 0.5] [drop M11 nref 0.5]]
route irefs $low(irefs) [list [drop M6 irefs 0.5] [drop M5 irefs 0.5]]
route vpg $low(vpg) [list [drop M44 vpg 0.9] [list $spine(vpg) $low(vpg)]]

# logic columns straight up from the nmos to the pmos row
foreach {lower upper net} {M2 M1 en M4 M3 enb M8 M7 eni M11 M13 eni M37 M36 vt M39 M38 ta \
        M41 M40 tb M43 M42 st} {
    set column_gate($lower) [riser $net [gate_of $lower] [lindex [gate_of $upper] 1]]
}
foreach {lower upper net} {M2 M1 enb M4 M3 eni M8 M7 iref M11 M13 vpi M37 M36 ta M39 M38 tb \
        M41 M40 st M43 M42 stb} {
    set point [drop $lower $net 0.5]
    riser $net $point [lindex [drop $upper $net 0.5] 1]
    set column_drain($lower) $point
}

route enb $track(enb) [list [on_column $column_drain(M2) $track(enb)] \
    [on_column $column_gate(M4) $track(enb)] [gate_of M9] [gate_of M18] [gate_of M26] \
    [gate_of M22] [gate_of M34]]
route eni $track(eni) [list [on_column $column_drain(M4) $track(eni)] \
    [on_column $column_gate(M8) $track(eni)] [on_column $column_gate(M11) $track(eni)] \
    [gate_of M5] [gate_of M19] [gate_of M29]]
set vt_landing [expr {$resistor_x + 3.0}]
set vt_drop [drop M34 vt 0.5]
route vt $track(vt) [list $vt_drop [on_column $column_gate(M37) $track(vt)] \
    [drop M35 vt [lindex $vt_drop 0]] [drop M33 vt 0.5] [list $vt_landing $track(vt)]]
route irefd $track(irefd) [list [drop M5 irefd 0.5] [head_up R1 a]]
route vpg $track(vpg) [list [drop M23 vpg 0.5] [drop M19 vpg 0.5] [list $spine(vpg) $track(vpg)]]
route sx $track(sx) [list [drop M22 sx 0.5] [gate_of M23] [drop M20 sx 0.5] \
    [list $spine(sx) $track(sx)]]
route vc $track(vc) [list [gate_of M45] [head_up R4b b] [list $spine(vc) $track(vc)]]
route vbd $track(vbd) [list [drop M31 vbd 0.5] [head_up R3a a]]
route vbn $track(vbn) [list [drop M26 vbn 0.5] [drop M45 vbn 0.5] [list $spine(vbn) $track(vbn)]]
route vcn $track(vcn) [list [drop M18 vcn 0.5] [list $spine(vcn) $track(vcn)]]
set vpi_drop [drop M12 vpi [expr {$logic_right + 1.5}]]
route vpi $track(vpi) [list [on_column $column_drain(M11) $track(vpi)] [gate_of M20] \
    [gate_of M32] [gate_of M33] $vpi_drop]
route iref $track(iref) [list [on_column $column_drain(M8) $track(iref)] [head_up R1 b] \
    [list $spine(iref) $track(iref)]]
route vb $track(vb) [list [head_up R3b a] [list $spine(vb) $track(vb)]]

# vbi over the nmos logic row
set vbi_drop [drop M9 vbi 0.5]
route vbi [expr {$ny - 1.0}] [list [drop M8 vbi 0.5] $vbi_drop]

# timer chain over the lower half of the pmos logic row
route ta [expr {$py - 1.6}] [list [on_column $column_drain(M37) [expr {$py - 1.6}]] \
    [on_column $column_gate(M39) [expr {$py - 1.6}]] [gate_of M35]]
route tb [expr {$py - 0.8}] [list [on_column $column_drain(M39) [expr {$py - 0.8}]] \
    [on_column $column_gate(M41) [expr {$py - 0.8}]]]
route st $py [list [on_column $column_drain(M41) $py] [on_column $column_gate(M43) $py]]

# M33's source is taken out under its channel, clear of its gate riser
lassign $bar(M33,vtm) x1
route vtm $py [list [drop M32 vtm 0.5] [drop M33 vtm [expr {$x1 + 1.1}]]]

# vbp above the pmos logic row
set high_vbp [expr {[row_top $py 4.0 1] + 0.2}]
route vbp $high_vbp [list [drop M28 vbp 0.5] [drop M29 vbp 0.5] [list $spine(vbp) $high_vbp]]

# mirror rows: bars out to the spines, the last row's gates down to the row below
foreach row {1 2 3 4} {
    set top_vpg [bar_out M16_17_$row vpg $spine(vpg)]
    set top_vcn [bar_out M16_17_$row vcn $spine(vcn)]
}
set top_vbn [bar_out M24_30 vbn $spine(vbn)]
set top_vb [bar_out M24_30 vb $spine(vb)]
riser vpg [gate_of M16_17_4] [lindex [gate_of M24_30] 1]

# spines
spine vpg $spine(vpg) $low(vpg) $top_vpg
spine vcn $spine(vcn) $low(vcn) $top_vcn
spine vbn $spine(vbn) $low(vbn) $top_vbn
spine sx $spine(sx) $low(sx) $track(sx)
spine vc $spine(vc) $low(vc) $track(vc)
spine vbp $spine(vbp) $low(vbp) $high_vbp
spine vb $spine(vb) $track(vb) $top_vb
spine iref $spine(iref) $low(iref) $track(iref)

# window capacitor: vt down on TopMetal1 to its track, the lower plate out to
# the ring
set cap_bottom [expr {$cap_y - $cap_side / 2.0 - 0.6}]
via_stack $vt_landing $track(vt) 5 6
rect m6 [expr {$vt_landing - 0.9}] [expr {$track(vt) - 0.9}] [expr {$vt_landing + 0.9}] \
    [expr {$cap_bottom + 4.0}]

# substrate ring around the cell
select top cell
lassign [box values] x1 y1 x2 y2
set ring_right [expr {$x2 + 0.6 + $ring}]
set ring_top [expr {$y2 + 0.6 + $ring}]
ptap_ring 0 0 $ring_right $ring_top $ring
rect m5 [expr {$cap_x + $cap_side / 2.0}] [expr {$cap_y - 12.0}] $ring_right [expr {$cap_y + 12.0}]
for {set y [expr {$cap_y - 11.0}]} {$y < $cap_y + 11.5} {set y [expr {$y + 2.0}]} {
    via_stack [expr {$ring_right - $ring / 2.0}] $y 1 5
}

# ports
set x [expr {$ring + 1.7}]
pin vdd 1 [expr {$x - 0.25}] [expr {$p_bottom + 0.5}] [expr {$x + 0.25}] [expr {$p_bottom + 1.5}]
pin vss 1 0.0 1.0 $ring 2.0
pin_on iref 5 [on_column $column_drain(M8) $track(iref)]
pin_on en 4 [on_column $column_gate(M2) $track(vt)]
pin_on vbn 4 [list $spine(vbn) $track(vt)]
pin_on vbi 5 [list [lindex $vbi_drop 0] [expr {$ny - 1.0}]]
pin_on vbp 5 [list $spine(vbp) $high_vbp]
pin_on vb 5 [list $spine(vb) $track(vb)]
pin_on st 5 [on_column $column_gate(M43) $py]
pin_on stb 4 [on_column $column_drain(M43) $track(vt)]

check_wires
finish_cell bias
quit -noprompt
