source [file join [file dirname [info script]] common.tcl]

start_cell tia

# devices
set pitch1 0.51
set pitch3 0.56
set x1 39.0
set y1 4.5
set x3 46.2
set y3 5.0
set x2 46.5
set y2 13.6
set xc 16.1
set yc 16.1
set xr 46.5
set yr {20.0 21.6 23.2 24.8}
set rl 18.5

# the generator stops a MIM at 30 um unless its limits are raised; the
# kit's rules allow 5625 um2 (MIM.g)
device cap_cmim C1 $xc $yc w 31 l 31 wmax 31 lmax 31

# set_y_to_guard moves the guard rings out to 0.22 um from the gate bars,
# the spacing of wide Metal1, because the rings are joined to the rails (M1.e)
device sg13_lv_nmos M1 $x1 $y1 w 4 l 0.13 nf 10 conn_gates 1 guard 1 set_y_to_guard 0.27 viasrc 0 viadrn 0
device sg13_lv_nmos M3 $x3 $y3 w 5 l 0.18 nf 6 conn_gates 1 guard 1 set_y_to_guard 0.27 viasrc 0 viadrn 0
device sg13_lv_pmos M2 $x2 $y2 w 5 l 0.13 nf 40 conn_gates 1 guard 1 set_y_to_guard 0.27 viasrc 0 viadrn 0

# R1 is four 18.5 um segments in series, 74 um in all
foreach segment {1 2 3 4} y $yr {
    device rhigh R1$segment $xr $y w 0.5 l $rl guard 0 bar 0 orient 90
}

# rails: a substrate tie ring on vss whose lower side runs below the nmos,
# vdd with a well tie above the pmos
ptap_ring -1.2 0.0 59.6 33.4 0.8
ptap_strip -1.2 0.0 59.6 1.2
ntap_strip 35.0 17.3 58.0 18.5
rect m1 [expr {$x1 - 2.9}] 1.1 [expr {$x1 + 2.9}] 1.88
rect m1 [expr {$x3 - 2.0}] 1.1 [expr {$x3 + 2.0}] 1.88
rect m1 [expr {$x2 - 10.5}] 16.72 [expr {$x2 + 10.5}] 17.4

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

# pmos sources on even strips to vdd, drains on odd strips to the out bar
set half [expr {40 * $pitch1 / 2.0}]
set top [expr {$y2 + 2.5 - 0.135}]
rect m3 [expr {$x2 - $half - 0.2}] [expr {$y2 + 0.2}] [expr {$x2 + $half + 0.2}] 18.5
strips_up $x2 40 $pitch1 0 [expr {$y2 + 0.35}] [expr {$top - 0.1}]
stack 1 3 [expr {$x2 - $half}] 17.45 [expr {$x2 + $half}] 18.35
rect m3 [expr {$x2 - $half - 0.2}] [expr {$y2 - 1.7}] [expr {$x2 + $half + 0.2}] [expr {$y2 - 0.2}]
strips_up $x2 40 $pitch1 1 [expr {$y2 - 1.6}] [expr {$y2 - 0.3}]

# out straps on Metal4 from the nmos drain bars up to the pmos drain bar
foreach x [list [expr {$x1 - 1.5}] [expr {$x1 + 1.5}] $x3] y [list $y1 $y1 $y3] {
    rect m4 [expr {$x - 0.4}] [expr {$y + 0.2}] [expr {$x + 0.4}] [expr {$y2 - 0.2}]
    rect via3 [expr {$x - 0.35}] [expr {$y + 0.25}] [expr {$x + 0.35}] [expr {$y + 1.65}]
    rect via3 [expr {$x - 0.35}] [expr {$y2 - 1.65}] [expr {$x + 0.35}] [expr {$y2 - 0.25}]
}
pin out 4 [expr {$x3 - 0.4}] 8.0 [expr {$x3 + 0.4}] 9.0

# in: bottom gate bars of M1 and M3 joined on Metal2, then up to the MIM top plate
set gate [expr {$y1 - 2.0 - 0.32}]
rect m2 32.6 $gate [expr {$x3 + 1.68}] [expr {$gate + 0.2}]
stack 2 6 32.6 1.3 34.6 3.3
rect m6 10.0 1.3 34.6 3.3
pin in 2 32.7 1.4 34.5 3.2

# g2: MIM bottom plate out on Metal5 to the pmos top gate bar and to R1
set gate [expr {$y2 + 2.5 + 0.12}]
rect m2 33.0 $gate [expr {$x2 - 10.2}] [expr {$gate + 0.2}]
stack 2 5 33.0 [expr {$gate - 0.4}] 34.2 [expr {$gate + 0.7}]
rect m5 31.9 [expr {$gate - 0.4}] 34.2 21.0
set head [expr {$xr - $rl / 2.0}]
rect m2 33.0 [expr {[lindex $yr 0] - 0.18}] [expr {$head - 0.055}] [expr {[lindex $yr 0] + 0.18}]
stack 2 5 33.0 [expr {[lindex $yr 0] - 0.6}] 34.2 [expr {[lindex $yr 0] + 0.6}]

# R1 links: right, left, right; vbp at the left end of the top segment
set right [expr {$xr + $rl / 2.0}]
foreach {a b side} {0 1 right 1 2 left 2 3 right} {
    if {$side eq "right"} {
        set edge [expr {$right + 0.055}]
        set outer [expr {$right + 0.425}]
    } else {
        set edge [expr {$head - 0.425}]
        set outer [expr {$head - 0.055}]
    }
    rect m2 $edge [expr {[lindex $yr $a] - 0.18}] $outer [expr {[lindex $yr $b] + 0.18}]
}
set top [lindex $yr 3]
rect m2 33.0 [expr {$top - 0.18}] [expr {$head - 0.055}] [expr {$top + 0.18}]
pin vbp 2 33.0 [expr {$top - 0.18}] 34.0 [expr {$top + 0.18}]

pin vss 1 35.1 0.1 36.0 1.1
pin vdd 1 35.1 17.4 36.0 18.4

finish_cell tia
quit -noprompt
