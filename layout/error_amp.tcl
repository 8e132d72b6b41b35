source [file join [file dirname [info script]] common.tcl]

# device sizes, MOS w per finger
set pair_w 4.0           ;# M1, M2
set pair_l 2.0
set pair_nf 6
set load_w 5.0           ;# M3, M4
set load_l 0.7
set load_nf 20
set tail_w 5.0           ;# M5a, M5b
set tail_l 0.5
set tail_nf 4
set filter_w 0.5         ;# R1, R2
set filter_l 37.0
set cap_side 25.8        ;# C3, C4

set cell error_amp

# Drains that alternate A B A B from each end give the gates ABBAABBAABBA,
# common-centroid for six fingers a device. pair_pattern's two-finger units
# would give ABBAAB, which is centred only when n is a multiple of four.
proc alternating_pattern {n} {
    set diffusions {}
    for {set k 0} {$k <= 2 * $n} {incr k} {
        if {$k % 2 == 1} {
            lappend diffusions S
        } else {
            lappend diffusions [expr {($k / 2) % 2 == 0 ? "A" : "B"}]
        }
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

# draw_pair on a given pattern. With split the A gates take the upper bus
# and the B gates the lower one, otherwise every gate is on the upper bus.
proc matched_pair {type x0 y0 w l pattern split gap} {
    lassign $pattern diffusions gates
    set nf [llength $gates]
    place [mos $type $w $l $nf] $x0 $y0
    set band_list [bands $w {A S B} 0.8]
    join_stripes $x0 $y0 $l $nf $diffusions $band_list
    set top {}
    set bottom {}
    for {set j 1} {$j < $nf - 1} {incr j} {
        if {!$split || [lindex $gates $j] eq "A"} {
            lappend top $j
        } else {
            lappend bottom $j
        }
    }
    set buses [gate_buses $x0 $y0 $w $l $nf $top $bottom $gap]
    tie_dummy $x0 $y0 $w $l $nf 0 0
    tie_dummy $x0 $y0 $w $l $nf [expr {$nf - 1}] $nf
    return [list $buses $band_list]
}

start_cell $cell

# transistor rows at the bottom, the filter resistors above them, then the
# capacitors side by side under the top edge
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap_x [expr {$cap_half + 0.5}]
set ring 0.8
set ring_x [expr {$cap_x + $cap_half + 0.6 + $ring}]

# M1 and M2, the inp and inn buses 0.4 um clear of the other input's pads
set pair_y 4.7
set pair_fingers [expr {2 * $pair_nf + 2}]
lassign [matched_pair nmos 0 $pair_y $pair_w $pair_l [alternating_pattern $pair_nf] 1 0.4] \
    pair_buses pair_bands
lassign $pair_buses pair_bottom1 pair_bottom2 pair_top1 pair_top2
set pair_edge [expr {[diffusion_x $pair_fingers $pair_fingers $pair_l] + 0.3}]

# M5a and M5b as one four-finger device right of the pair, vss on the outer
# bands and tail on the middle one, in line with the pair's source band
set tail_x [expr {$pair_edge + 0.9 + [finger_pitch $tail_l] * $tail_nf / 2.0}]
place [mos nmos $tail_w $tail_l $tail_nf conn_gates 1] $tail_x $pair_y
set tail_bands [bands $tail_w {lower tail upper}]
join_stripes $tail_x $pair_y $tail_l $tail_nf {lower tail lower tail lower} $tail_bands
lassign [band $tail_bands upper] lower upper
for {set k 0} {$k <= $tail_nf} {incr k 2} {
    set x [expr {$tail_x + [diffusion_x $k $tail_nf $tail_l]}]
    rect via2 [expr {$x - 0.1}] [expr {$pair_y + $lower + 0.05}] \
        [expr {$x + 0.1}] [expr {$pair_y + $upper - 0.05}]
}
set tail_edge [expr {$tail_x + [diffusion_x $tail_nf $tail_nf $tail_l] + 0.3}]
set tail_left [expr {2 * $tail_x - $tail_edge}]

# tail
lassign [band $pair_bands S] lower upper
rect m3 [expr {$pair_edge - 0.1}] [expr {$pair_y + $lower}] \
    [expr {$tail_left + 0.1}] [expr {$pair_y + $upper}]

# vss from the tail's outer bands down to the ring
set vss_x [expr {$tail_edge + 0.65}]
foreach name {lower upper} {
    lassign [band $tail_bands $name] lower upper
    rect m3 [expr {$tail_edge - 0.1}] [expr {$pair_y + $lower}] [expr {$vss_x + 0.3}] [expr {$pair_y + $upper}]
}
lassign [band $tail_bands upper] lower upper
rect m3 [expr {$vss_x - 0.3}] [expr {$ring / 2.0 - 0.2}] [expr {$vss_x + 0.3}] [expr {$pair_y + $upper}]
via_stack $vss_x [expr {$ring / 2.0}] 1 3

# vbi from the tail's lower gate bar down to the bottom edge on Metal2
set tail_pad [expr {$pair_y - $tail_w / 2.0 - 0.22}]
set vbi_y [expr {$tail_pad - 0.6}]
rect m1 [expr {$tail_x - 0.2}] [expr {$vbi_y - 0.2}] [expr {$tail_x + 0.2}] $tail_pad
via_stack $tail_x $vbi_y 1 2
rect m2 [expr {$tail_x - 0.2}] 0 [expr {$tail_x + 0.2}] [expr {$vbi_y + 0.2}]
port_label vbi m2 [expr {$tail_x - 0.2}] 0 [expr {$tail_x + 0.2}] 0.4

# inp on the upper gate bus, inn on the lower one, out to the left edge
set bus_end [expr {[gate_x 0 $pair_fingers $pair_l] - [pad_half $pair_l]}]
foreach name {inp inn} y1 [list $pair_top1 $pair_bottom1] y2 [list $pair_top2 $pair_bottom2] {
    set y [expr {($y1 + $y2) / 2.0}]
    rect m1 [expr {$bus_end - 1.1}] $y1 $bus_end $y2
    via_stack [expr {$bus_end - 0.8}] $y 1 2
    rect m2 [expr {-$ring_x}] [expr {$y - 0.2}] [expr {$bus_end - 0.6}] [expr {$y + 0.2}]
    port_label $name m2 [expr {-$ring_x}] [expr {$y - 0.2}] [expr {-$ring_x + 0.4}] [expr {$y + 0.2}]
}

# M3 and M4 in their own well with every gate on the upper bus, because an
# md bus below them would run along inp
set load_fingers [expr {2 * $load_nf + 2}]
set load_half [expr {-[diffusion_x 0 $load_fingers $load_l] + 0.46}]
set load_y [expr {$pair_top2 + 1.0 + $load_w / 2.0 + 0.5}]
lassign [matched_pair pmos 0 $load_y $load_w $load_l [pair_pattern $load_nf] 0 0.22] \
    load_buses load_bands
lassign $load_buses - - load_top1 load_top2

# vdd: the well tie rail and the sources' band, joined at both ends
set rail [expr {$load_top2 + 0.5}]
set rail_y [expr {$rail + 0.3}]
set reach [expr {$load_half + 0.8}]
tap n [expr {-$load_half + 0.4}] $rail [expr {$load_half - 0.4}] [expr {$rail + 0.6}]
rect nwell [expr {-$load_half}] [expr {$load_y - $load_w / 2.0 - 0.31}] \
    $load_half [expr {$rail + 0.9}]
rect m3 [expr {-$reach}] $rail $reach [expr {$rail + 0.6}]
for {set x [expr {-$load_half + 1.0}]} {$x < $load_half - 0.9} {set x [expr {$x + 4.0}]} {
    via_stack $x $rail_y 1 3
}
lassign [band $load_bands S] lower upper
rect m3 [expr {-$reach}] [expr {$load_y + $lower}] $reach [expr {$load_y + $upper}]
foreach side {-1 1} {
    set x [expr {$side * ($load_half + 0.5)}]
    rect m3 [expr {$x - 0.3}] [expr {$load_y + $lower}] [expr {$x + 0.3}] [expr {$rail + 0.6}]
}

# R2 below R1, both running right from their md and mo heads
set filter [magic::gencell_makecell sg13g2::rhigh w $filter_w l $filter_l bar 0 guard 0]
set head [expr {$filter_l / 2.0 + 0.24}]
set head_x -14.5
set filter_x [expr {$head_x + $head}]
set far_x [expr {$filter_x + $head}]
set ed_y [expr {$rail + 0.9 + 0.6 + 0.43}]
# 1.3 um apart, so that the EXTBlock over their salicide blocks keeps
# 0.31 um (EXTB.b)
set eo_y [expr {$ed_y + 1.3}]
foreach y [list $ed_y $eo_y] {
    box [um $filter_x] [um $y] [um $filter_x] [um $y]
    getcell $filter 90 child 0 0 parent [um $filter_x] [um $y]
}

# md: pair drains A, load drains A, the load gate bus and R2
set md_x $head_x
set mo_x [expr {$head_x - 1.2}]
set y1 [band_y $pair_y $pair_bands A]
rect m4 [expr {$md_x - 0.25}] $y1 [expr {$md_x + 0.25}] $ed_y
via_stack $md_x $y1 3 4
via_stack $md_x [band_y $load_y $load_bands A] 3 4
via_stack $md_x [expr {($load_top1 + $load_top2) / 2.0}] 1 4
via_stack $md_x $ed_y 2 4

# mo: pair drains B, load drains B and R1
set y1 [band_y $pair_y $pair_bands B]
rect m4 [expr {$mo_x - 0.25}] $y1 [expr {$mo_x + 0.25}] [expr {$eo_y + 0.2}]
rect m4 [expr {$mo_x - 0.25}] [expr {$eo_y - 0.2}] [expr {$md_x + 0.2}] [expr {$eo_y + 0.2}]
via_stack $mo_x $y1 3 4
via_stack $mo_x [band_y $load_y $load_bands B] 3 4
via_stack $md_x $eo_y 2 4

# C4 left, C3 right, lower plates on Metal5
set cap_bottom [expr {$eo_y + 0.43 + 0.6}]
set cap_y [expr {$cap_bottom + $cap_half}]
set cap_top [expr {$cap_y + $cap_half}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
place $cap [expr {-$cap_x}] $cap_y
place $cap $cap_x $cap_y

# eo: R1's far head up to C3 and out to the right edge
via_stack $far_x $eo_y 2 5
rect m5 [expr {$far_x - 0.4}] [expr {$eo_y - 0.4}] [expr {$far_x + 0.4}] [expr {$cap_bottom + 1.0}]
rect m4 $far_x [expr {$eo_y - 0.2}] $ring_x [expr {$eo_y + 0.2}]
port_label eo m4 [expr {$ring_x - 0.4}] [expr {$eo_y - 0.2}] $ring_x [expr {$eo_y + 0.2}]

# ed: R2's far head along Metal4 to C4 and out to the right edge
set ed_x -2.0
via_stack $far_x $ed_y 2 4
rect m4 [expr {$ed_x - 0.3}] [expr {$ed_y - 0.2}] $ring_x [expr {$ed_y + 0.2}]
via_stack $ed_x $ed_y 4 5
rect m5 [expr {$ed_x - 0.4}] [expr {$ed_y - 0.4}] [expr {$ed_x + 0.4}] [expr {$cap_bottom + 1.0}]
port_label ed m4 [expr {$ring_x - 0.4}] [expr {$ed_y - 0.2}] $ring_x [expr {$ed_y + 0.2}]

# substrate tie ring
set ring_top [expr {$cap_top + 0.6 + $ring}]
ptap_ring [expr {-$ring_x}] 0 $ring_x $ring_top $ring
port_label vss m1 [expr {-$ring_x + 2.0}] 0 [expr {-$ring_x + 3.0}] $ring

# vdd: the rail up to both top plates on TopMetal1, and a bar along the
# top edge
set plate [expr {$cap_side / 2.0 - 0.2}]
foreach side {-1 1} {
    set x [expr {$side * ($cap_x + 6.5)}]
    via_stack $x $rail_y 3 6
    rect m6 [expr {$x - 0.9}] [expr {$rail_y - 0.66}] [expr {$x + 0.9}] [expr {$cap_y - $plate + 1.0}]
}
rect m6 [expr {-$cap_x - $plate}] [expr {$cap_y + $plate - 0.2}] [expr {$cap_x + $plate}] $ring_top
port_label vdd m6 -1.0 [expr {$ring_top - 1.0}] 1.0 $ring_top

close_cell $cell
quit -noprompt
