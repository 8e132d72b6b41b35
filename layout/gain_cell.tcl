source [file join [file dirname [info script]] common.tcl]

# device sizes, MOS w per finger
set pair_w 4.0           ;# M1, M2
set pair_l 0.13
set pair_nf 20
set tail_w 5.0           ;# M3
set tail_l 0.5
set tail_nf 36
set load_w 4.0           ;# R1, R2
set load_l 2.49
set cap_side 6.0         ;# C3, C4

set cell gain_cell

start_cell $cell

# M3 across the bottom. Its gates are contacted along the bottom only, so
# that no vbn bar runs beside the inn bus, and the generator then draws it
# 0.095 um off its origin.
set tail_y 3.9
place [mos nmos $tail_w $tail_l $tail_nf conn_gates 1 topc 0] 0 [expr {$tail_y - 0.095}]
set nets {}
for {set k 0} {$k <= $tail_nf} {incr k} {
    lappend nets [expr {$k % 2 ? "D" : "S"}]
}
set tail_bands [bands $tail_w {S D}]
join_stripes 0 $tail_y $tail_l $tail_nf $nets $tail_bands
set tail_edge [expr {[diffusion_x 0 $tail_nf $tail_l] - 0.3}]
set vbn_bar [expr {$tail_y - $tail_w / 2.0 - 0.3}]

# M1 and M2 above its left part, the loads beside them
set pair_fingers [expr {2 * $pair_nf + 2}]
set pair_x [expr {$tail_edge - [diffusion_x 0 $pair_fingers $pair_l] + 0.3}]
set pair_y [expr {$tail_y + 5.8}]
lassign [draw_pair nmos $pair_x $pair_y $pair_w $pair_l $pair_nf] pair_buses pair_bands
lassign $pair_buses pair_bottom1 pair_bottom2 pair_top1 pair_top2
set pair_right [expr {$pair_x + [diffusion_x $pair_fingers $pair_fingers $pair_l] + 0.3}]
lassign [band $pair_bands A] outn_bottom outn_top
lassign [band $pair_bands B] outp_bottom outp_top
set outn_bottom [expr {$pair_y + $outn_bottom}]
set outn_top [expr {$pair_y + $outn_top}]
set outp_bottom [expr {$pair_y + $outp_bottom}]
set outp_top [expr {$pair_y + $outp_top}]

# cell outline, substrate ring under the vdd rail at the top
set top [expr {$pair_y + 4.3}]
set left [expr {$tail_edge - 1.86}]
set rail [expr {$top - 1.4}]

# tail: the pair's source strips run down on Metal2 to the tail's drain
# band, which is widened up to the pair's bottom gate bus
lassign [band $tail_bands D] lower upper
set strap_top [expr {$pair_y - $pair_w / 2.0 - 0.3}]
rect m3 $tail_edge [expr {$tail_y + $lower}] $pair_right $strap_top
set strip_bottom [expr {$tail_y + $tail_w / 2.0 + 0.22}]
set diffusions [lindex [pair_pattern $pair_nf] 0]
for {set k 0} {$k <= $pair_fingers} {incr k} {
    if {[lindex $diffusions $k] ne "S"} {
        continue
    }
    set x [expr {$pair_x + [diffusion_x $k $pair_fingers $pair_l]}]
    rect m2 [expr {$x - 0.1}] $strip_bottom [expr {$x + 0.1}] [expr {$pair_y - $pair_w / 2.0 + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$strip_bottom + 0.05}] [expr {$x + 0.1}] [expr {$strap_top - 0.05}]
}

# R1 next to the pair, R2 beyond it, vdd on the upper heads
set load [magic::gencell_makecell sg13g2::rppd w $load_w l $load_l bar 0 guard 0 vias 0]
set load_head [expr {$load_l / 2.0 + 0.28}]
set load_y [expr {$top - 1.5 - $load_head}]
set r1_x [expr {$pair_right + 0.62 + $load_w / 2.0}]
set r2_x [expr {$r1_x + $load_w + 1.56}]
place $load $r1_x $load_y
place $load $r2_x $load_y
set low_head [expr {$load_y - $load_head}]
set high_head [expr {$load_y + $load_head}]
set half [expr {$load_w / 2.0 - 0.1}]
foreach x [list $r1_x $r2_x] {
    stack 1 3 [expr {$x - $half}] [expr {$high_head - 0.2}] [expr {$x + $half}] [expr {$high_head + 0.25}]
    stack 1 3 [expr {$x - $half}] [expr {$low_head - 0.2}] [expr {$x + $half}] [expr {$low_head + 0.2}]
}

# C3 and C4 side by side in one orientation, C3 over the outn band and C4
# over the outp band, each bottom plate on its band
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap_gap 2.3
set c3_x [expr {$r2_x + $load_w / 2.0 + 0.54 + $cap_half}]
set c4_x [expr {$c3_x + 2 * $cap_half + $cap_gap}]
set cap_y [expr {$outp_top + 0.18 - $cap_half}]
place $cap $c3_x $cap_y
place $cap $c4_x $cap_y
set right [expr {$c4_x + $cap_half + 1.3}]

# outn and outp: the pair's drain bands on Metal3 and Metal4 out to the
# right edge, under both capacitors
stack 3 4 $tail_edge $outn_bottom $right $outn_top
stack 3 4 $tail_edge $outp_bottom $right $outp_top
stack 2 4 [expr {$pair_right + 0.1}] $outn_bottom [expr {$r1_x + $half}] $outn_top
rect m3 [expr {$r1_x - $half}] $outn_bottom [expr {$r1_x + $half}] [expr {$low_head + 0.2}]

# R2 rises to the outp band on straps either side of its body, so that both
# loads carry the same metal, the outp band alone
set strap_left [expr {($r1_x + $r2_x) / 2.0 - 0.3}]
set strap_right [expr {$r2_x + $load_w / 2.0 + 0.3}]
stack 2 4 [expr {$pair_right + 0.1}] $outp_bottom [expr {$strap_right + 0.6}] $outp_top
foreach layer {m2 m3} {
    rect $layer $strap_left [expr {$low_head - 0.2}] [expr {$strap_right + 0.6}] [expr {$low_head + 0.2}]
    foreach x [list $strap_left $strap_right] {
        rect $layer $x [expr {$low_head - 0.2}] [expr {$x + 0.6}] $outp_top
    }
}

# Via4 keeps 0.81 um from a MIM (MIM.i), so each bottom plate meets its
# band through a Metal5 tab on its left side
foreach x [list $c3_x $c4_x] y1 [list $outn_bottom $outp_bottom] y2 [list $outn_top $outp_top] {
    rect m5 [expr {$x - $cap_half - 0.95}] $y1 [expr {$x - $cap_half + 0.2}] $y2
    rect via4 [expr {$x - $cap_half - 0.85}] [expr {$y1 + 0.05}] [expr {$x - $cap_half - 0.25}] [expr {$y2 - 0.05}]
}

# Each top plate reaches the other capacitor's bottom plate on TopMetal1
# across the gap, where a Metal5 tab of that plate takes the TopVia1. The
# via keeps 1.15 um from the top plate's own contact, and the strap keeps the
# TopMetal1 space to the other top plate.
set contact [expr {$cap_side / 2.0 - 0.2}]
foreach side {1 -1} from [list $c3_x $c4_x] to [list $c4_x $c3_x] {
    set y [expr {$cap_y + $side * 2.1}]
    set via_near [expr {$from + $side * ($contact + 1.15)}]
    set via_far [expr {$via_near + $side * 0.62}]
    rect m6 [expr {$from + $side * ($contact - 0.5)}] [expr {$y - 0.9}] \
        [expr {$via_far + $side * 0.32}] [expr {$y + 0.9}]
    rect via5 $via_near [expr {$y - 0.31}] $via_far [expr {$y + 0.31}]
    rect m5 $via_near [expr {$y - 0.31}] [expr {$to - $side * ($cap_half - 0.2)}] [expr {$y + 0.31}]
}

# vdd rail over the top of the ring, on Metal5 too as far as the capacitors
stack 3 4 $left $rail $right $top
stack 4 5 $left $rail [expr {$c3_x - $cap_half - 1.0}] $top

# substrate ring, with a vss rail on Metal3 over its bottom side
ptap_ring $left 0 $right $top 0.8
rect m3 $left 0 $right 0.8
stack 1 3 [expr {$left + 1.4}] 0.1 [expr {$right - 0.9}] 0.7
lassign [band $tail_bands S] lower upper
rect m3 $tail_edge 0 [expr {-$tail_edge}] [expr {$tail_y + $upper}]

# inp, inn and vbn out to the left edge on Metal2, across the ring
set via_x [expr {$left + 1.4}]
set bus_left [expr {$pair_x + [gate_x 0 $pair_fingers $pair_l]}]
foreach y1 [list $pair_top1 $pair_bottom1 $vbn_bar] y2 [list $pair_top2 $pair_bottom2 [expr {$vbn_bar + 0.16}]] {
    rect m1 [expr {$via_x - 0.35}] $y1 $bus_left $y2
    via_stack $via_x [expr {($y1 + $y2) / 2.0}] 1 2
    rect m2 $left [expr {($y1 + $y2) / 2.0 - 0.2}] $via_x [expr {($y1 + $y2) / 2.0 + 0.2}]
}

# ports in the schematic's order
set y [expr {$pair_top1 + 0.2}]
port_label inp m2 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
set y [expr {$pair_bottom1 + 0.2}]
port_label inn m2 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
set y [expr {$vbn_bar + 0.08}]
port_label vbn m2 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
port_label outp m4 [expr {$right - 0.4}] $outp_bottom $right $outp_top
port_label outn m4 [expr {$right - 0.4}] $outn_bottom $right $outn_top
port_label vdd m4 [expr {$left + 1.0}] [expr {$top - 0.4}] [expr {$left + 3.0}] $top
port_label vss m3 [expr {$left + 1.0}] 0 [expr {$left + 3.0}] 0.4

close_cell $cell
quit -noprompt
