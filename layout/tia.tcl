source [file join [file dirname [info script]] common.tcl]

start_cell tia

# devices
set pitch1 0.51
set pitch3 0.56
set x1 82.4
set y1 4.5
set x3 89.6
set y3 5.0
set x2 89.9
set y4 13.6
set y2 19.2
set xc 59.5
set yc 16.1
set xd 21.8
set yd 20.6
set xr 89.9
set rl 18.5
set yr {}
for {set segment 0} {$segment < 14} {incr segment} {
    lappend yr [expr {25.0 + 1.6 * $segment}]
}

# the generator stops a MIM at 30 um unless its limits are raised; the
# kit's rules allow 5625 um2 (MIM.g)
device cap_cmim C1 $xc $yc w 31 l 31 wmax 31 lmax 31
device cap_cmim C2 $xd $yd w 40 l 40 wmax 40 lmax 40

# set_y_to_guard moves the guard rings out to 0.22 um from the gate bars,
# the spacing of wide Metal1, because the rings are joined to the rails (M1.e)
device sg13_lv_nmos M1 $x1 $y1 w 4 l 0.13 nf 10 conn_gates 1 guard 1 set_y_to_guard 0.27 viasrc 0 viadrn 0
device sg13_lv_nmos M3 $x3 $y3 w 5 l 0.18 nf 6 conn_gates 1 guard 1 set_y_to_guard 0.27 viasrc 0 viadrn 0

# M4 below M2 in one well, finger for finger. Each takes its gate contacts
# on its outer side only, so that nothing but poly ends lies between the two,
# and the generator then draws it 0.095 um off its origin.
device sg13_lv_pmos M4 $x2 [expr {$y4 - 0.095}] w 5 l 0.13 nf 40 conn_gates 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0
device sg13_lv_pmos M2 $x2 [expr {$y2 + 0.095}] w 5 l 0.13 nf 40 conn_gates 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0

# R1, R2 and R3 are one column of 18.5 um segments, four, six and four of
# them, from g2 at the bottom to vss at the top
set index 0
foreach resistor {R1 R2 R3} count {4 6 4} {
    for {set segment 1} {$segment <= $count} {incr segment} {
        device rhigh $resistor$segment $xr [lindex $yr $index] w 0.5 l $rl guard 0 bar 0 orient 90
        incr index
    }
}

# rails: a substrate tie ring on vss whose lower side runs below the nmos,
# and a well tie ring on vdd around M4 and M2, wide at the top
ptap_ring 0.0 0.0 103.4 48.2 0.8
ptap_strip 0.0 0.0 103.4 1.2
rect m1 [expr {$x1 - 2.9}] 1.1 [expr {$x1 + 2.9}] 1.88
rect m1 [expr {$x3 - 2.0}] 1.1 [expr {$x3 + 2.0}] 1.88
set well_left [expr {$x2 - 11.06}]
set well_right [expr {$x2 + 11.06}]
set well_bottom [expr {$y4 - 3.6}]
set well_top [expr {$y2 + 4.3}]
tap n $well_left $well_bottom $well_right [expr {$y4 - 3.1}]
tap n $well_left [expr {$y2 + 3.1}] $well_right $well_top
tap n $well_left $well_bottom [expr {$well_left + 0.5}] $well_top
tap n [expr {$well_right - 0.5}] $well_bottom $well_right $well_top
rect nwell [expr {$well_left - 0.31}] [expr {$well_bottom - 0.31}] \
    [expr {$well_right + 0.31}] [expr {$well_top + 0.31}]

# nmos sources on even strips to vss, drains on odd strips to the out bars
foreach {x y fingers pitch w} [list $x1 $y1 10 $pitch1 4 $x3 $y3 6 $pitch3 5] {
    set half [expr {$fingers * $pitch / 2.0}]
    set bottom [expr {$y - $w / 2.0 + 0.135}]
    rect m3 [expr {$x - $half - 0.2}] 0.0 [expr {$x + $half + 0.2}] [expr {$y - 0.2}]
    strips_up $x $fingers $pitch 0 [expr {$bottom + 0.1}] [expr {$y - 0.35}]
    stack 1 3 [expr {$x - $half}] 0.15 [expr {$x + $half}] 1.05
    rect m3 [expr {$x - $half - 0.2}] [expr {$y + 0.2}] [expr {$x + $half + 0.2}] [expr {$y + 1.7}]
    strips_up $x $fingers $pitch 1 [expr {$y + 0.3}] [expr {$y + 1.6}]
}

# M2 sources on odd strips to vdd, M4 drains on odd strips to the out bar
set half [expr {40 * $pitch1 / 2.0}]
rect m3 [expr {$x2 - $half - 0.2}] [expr {$y2 + 0.2}] [expr {$x2 + $half + 0.2}] $well_top
strips_up $x2 40 $pitch1 1 [expr {$y2 + 0.35}] [expr {$y2 + 2.265}]
stack 1 3 [expr {$x2 - $half}] [expr {$y2 + 3.15}] [expr {$x2 + $half}] [expr {$well_top - 0.05}]
rect m3 [expr {$x2 - $half - 0.2}] [expr {$y4 - 1.7}] [expr {$x2 + $half + 0.2}] [expr {$y4 - 0.2}]
strips_up $x2 40 $pitch1 1 [expr {$y4 - 1.6}] [expr {$y4 - 0.3}]

# d2: the even strips of M4 and M2 run on across the gap on Metal1, where a
# bar joins them
set gap_bottom [expr {$y4 + 2.43}]
set gap_top [expr {$y2 - 2.43}]
for {set index 0} {$index <= 40} {incr index 2} {
    set x [strip_x $x2 40 $pitch1 $index]
    rect m1 [expr {$x - 0.13}] $gap_bottom [expr {$x + 0.13}] $gap_top
}
set y [expr {($gap_bottom + $gap_top) / 2.0}]
rect m1 [expr {$x2 - $half - 0.13}] [expr {$y - 0.13}] [expr {$x2 + $half + 0.13}] [expr {$y + 0.13}]

# out straps on Metal4 from the nmos drain bars up to the M4 drain bar
foreach x [list [expr {$x1 - 1.5}] [expr {$x1 + 1.5}] $x3] y [list $y1 $y1 $y3] {
    rect m4 [expr {$x - 0.4}] [expr {$y + 0.2}] [expr {$x + 0.4}] [expr {$y4 - 0.2}]
    rect via3 [expr {$x - 0.35}] [expr {$y + 0.25}] [expr {$x + 0.35}] [expr {$y + 1.65}]
    rect via3 [expr {$x - 0.35}] [expr {$y4 - 1.65}] [expr {$x + 0.35}] [expr {$y4 - 0.25}]
}
pin out 4 [expr {$x3 - 0.4}] 8.0 [expr {$x3 + 0.4}] 9.0

# in: bottom gate bars of M1 and M3 joined on Metal2, then up to the MIM top plate
set gate [expr {$y1 - 2.0 - 0.32}]
rect m2 76.0 $gate [expr {$x3 + 1.68}] [expr {$gate + 0.2}]
stack 2 6 76.0 1.3 78.0 3.3
rect m6 53.4 1.3 78.0 3.3
pin in 2 76.1 1.4 77.9 3.2

# g2: MIM bottom plate out on Metal5 to the M2 gate bar and to R1
set gate [expr {$y2 + 2.5 + 0.12}]
set first [lindex $yr 0]
rect m2 76.4 $gate [expr {$x2 - 10.2}] [expr {$gate + 0.2}]
stack 2 5 76.4 [expr {$gate - 0.4}] 77.6 [expr {$gate + 0.7}]
rect m5 75.3 [expr {$gate - 0.4}] 77.6 [expr {$first + 0.6}]
set head [expr {$xr - $rl / 2.0}]
rect m2 76.4 [expr {$first - 0.18}] [expr {$head - 0.055}] [expr {$first + 0.18}]
stack 2 5 76.4 [expr {$first - 0.6}] 77.6 [expr {$first + 0.6}]

# segment links, right and left in turn; vbp and vbc on left links
set right [expr {$xr + $rl / 2.0}]
for {set index 0} {$index < 13} {incr index} {
    if {$index % 2 == 0} {
        set edge [expr {$right + 0.055}]
        set outer [expr {$right + 0.425}]
    } else {
        set edge [expr {$head - 0.425}]
        set outer [expr {$head - 0.055}]
    }
    rect m2 $edge [expr {[lindex $yr $index] - 0.18}] $outer [expr {[lindex $yr [expr {$index + 1}]] + 0.18}]
}
set y [lindex $yr 3]
rect m2 76.4 [expr {$y - 0.18}] [expr {$head - 0.055}] [expr {$y + 0.18}]
pin vbp 2 76.4 [expr {$y - 0.18}] 77.4 [expr {$y + 0.18}]

# vss from the top head to the ring; the head's own Metal2 is under the
# minimum area (M2.d), so it is grown
set y [lindex $yr 13]
rect m2 [expr {$head - 0.425}] [expr {$y - 0.18}] [expr {$head - 0.055}] [expr {$y + 0.3}]
rect m1 [expr {$head - 0.38}] $y [expr {$head - 0.1}] 47.5

# vbc: from the R2 and R3 link on Metal4 across the resistors and down the
# right side to the M4 gate bar, and on TopMetal1 above C1 to the top plate of C2
set y [expr {([lindex $yr 9] + [lindex $yr 10]) / 2.0}]
stack 2 4 [expr {$head - 0.425}] [expr {$y - 0.3}] [expr {$head - 0.055}] [expr {$y + 0.3}]
rect m4 76.6 [expr {$y - 0.3}] 102.0 [expr {$y + 0.3}]
set plate [expr {([lindex $yr 7] + [lindex $yr 8]) / 2.0}]
rect m4 76.6 [expr {$plate - 1.0}] 78.6 [expr {$y + 0.3}]
stack 4 6 76.6 [expr {$plate - 1.0}] 78.6 [expr {$plate + 1.0}]
rect m6 40.9 [expr {$plate - 1.0}] 78.6 [expr {$plate + 1.0}]
set gate [expr {$y4 - 2.72}]
rect m4 101.4 [expr {$gate - 0.3}] 102.0 [expr {$y + 0.3}]
rect m2 [expr {$x2 + 10.0}] [expr {$gate - 0.145}] 102.0 [expr {$gate + 0.145}]
stack 2 4 101.4 [expr {$gate - 0.3}] 102.0 [expr {$gate + 0.3}]

# vdd: well tie up on Metal5 and above C1 to the bottom plate of C2
set y [expr {$y2 + 3.15}]
stack 1 5 [expr {$well_left + 0.05}] $y [expr {$well_left + 1.45}] [expr {$well_top - 0.05}]
rect m5 [expr {$well_left + 0.05}] $y [expr {$well_left + 1.45}] 35.0
rect m5 41.9 32.8 [expr {$well_left + 1.45}] 35.0

pin vss 1 78.5 0.1 79.4 1.1
pin vdd 1 [expr {$well_right - 0.45}] [expr {$y2 + 3.2}] [expr {$well_right - 0.05}] [expr {$well_top - 0.1}]

finish_cell tia
quit -noprompt
