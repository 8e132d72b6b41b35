source [file join [file dirname [info script]] common.tcl]

# device sizes, MOS w per finger
set cap_side 36.5        ;# C1, C2
set bias_w 0.5           ;# R1, R2
set bias_l 368.0
set bias_segments 10
set switch_w 2.0         ;# M5, M6
set switch_l 0.13
set pair_w 4.0           ;# M1, M2
set pair_l 0.13
set pair_nf 9
set tail_w 5.0           ;# M3
set tail_l 0.5
set tail_nf 32
set load_w 4.0           ;# R3, R4
set load_l 4.0
set correction_w 10.0    ;# M7, M8
set correction_l 0.7
set correction_nf 20

set cell phase_splitter

start_cell $cell

# stack of transistors between the capacitors
set correction_fingers [expr {2 * $correction_nf + 2}]
set correction_half [expr {-[diffusion_x 0 $correction_fingers $correction_l] + 0.46}]
set tail_edge [expr {[diffusion_x 0 $tail_nf $tail_l] - 0.3}]
set tie_x [expr {-$tail_edge + 1.4}]
set riser_x 4.6
set stack_half [expr {max($correction_half + 0.8, $tie_x + 0.4, $riser_x + 1.0)}]

# C_c left, C_ref right
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap_inner [expr {$stack_half + 1.5}]
set cap_x [expr {$cap_inner + $cap_half}]
set cap_y $cap_half
set cap_top [expr {2 * $cap_half}]
set cap_outer [expr {$cap_x + $cap_half}]
place $cap [expr {-$cap_x}] $cap_y
place $cap $cap_x $cap_y

# R_b under C_c, R_ref under C_ref
# The segments are spaced 0.7 um rather than the generator's 0.48 um, so that
# the EXTBlock added around each head keeps its 0.31 um space (EXTB.b).  With
# no vias of their own the heads take the parent's vias and meet M2.d.
set segment [on_grid [expr {$bias_l / $bias_segments}]]
set bias_space 0.7
set bias [magic::gencell_makecell sg13g2::rhigh w $bias_w l $segment nx $bias_segments \
    bar 0 guard 0 vias 0 res_spacing $bias_space]
set bias_pitch [expr {$bias_w + $bias_space}]
set bias_half [expr {($bias_segments - 1) * $bias_pitch / 2.0 + $bias_w / 2.0 + 0.18}]
set bias_x [expr {$cap_inner + 0.6 + $bias_half}]
set bias_y $cap_y
set head_y [expr {$segment / 2.0 + 0.28}]
foreach side {-1 1} {
    set x0 [expr {$side * $bias_x}]
    place $bias $x0 $bias_y
    for {set k 0} {$k < $bias_segments - 1} {incr k} {
        set xa [expr {$x0 + ($k - ($bias_segments - 1) / 2.0) * $bias_pitch}]
        set xb [expr {$xa + $bias_pitch}]
        set y [expr {$bias_y + ($k % 2 == 0 ? $head_y : -$head_y)}]
        rect m1 [expr {$xa - 0.23}] [expr {$y - 0.145}] [expr {$xb + 0.23}] [expr {$y + 0.145}]
    }
}
set bias_ends_y [expr {$bias_y - $head_y}]
set bias_inner_x [expr {$bias_x - ($bias_segments - 1) * $bias_pitch / 2.0}]
set bias_outer_x [expr {$bias_x + ($bias_segments - 1) * $bias_pitch / 2.0}]

# gp and gn on m4 above the heads, vb on m2 below them
set gate_wire_y [expr {$bias_ends_y + 0.85}]
set vb_y [expr {$bias_ends_y - 1.0}]

# gp
via_stack [expr {-$bias_inner_x}] $bias_ends_y 1 4
rect m4 [expr {-$bias_inner_x - 0.3}] $bias_ends_y [expr {-$bias_inner_x + 0.3}] $gate_wire_y
rect m4 [expr {-$bias_inner_x - 0.3}] [expr {$gate_wire_y - 0.3}] \
    [expr {-$riser_x + 0.3}] [expr {$gate_wire_y + 0.3}]
rect m5 [expr {-$cap_inner - 0.4}] [expr {$gate_wire_y - 0.5}] \
    [expr {-$cap_inner + 1.1}] [expr {$gate_wire_y + 0.5}]
via_stack [expr {-$cap_inner + 0.7}] $gate_wire_y 4 5 2 2

# gn
set via_x [expr {$cap_inner - 1.05}]
via_stack $bias_inner_x $bias_ends_y 1 4
rect m4 [expr {$bias_inner_x - 0.3}] $bias_ends_y [expr {$bias_inner_x + 0.3}] $gate_wire_y
rect m4 [expr {$riser_x - 0.3}] [expr {$gate_wire_y - 0.3}] \
    [expr {$bias_inner_x + 0.3}] [expr {$gate_wire_y + 0.3}]
rect m6 [expr {$via_x - 0.7}] [expr {$gate_wire_y - 0.9}] \
    [expr {$cap_inner + 2.5}] [expr {$gate_wire_y + 0.9}]
via_stack $via_x $gate_wire_y 4 6

# vb
foreach side {-1 1} {
    set x [expr {$side * $bias_outer_x}]
    rect m1 [expr {$x - 0.23}] [expr {$vb_y - 0.2}] [expr {$x + 0.23}] $bias_ends_y
    via_stack $x $vb_y 1 2
}
rect m2 [expr {-$bias_outer_x - 0.2}] [expr {$vb_y - 0.2}] \
    [expr {$bias_outer_x + 0.2}] [expr {$vb_y + 0.2}]
port_label vb m2 [expr {-$bias_outer_x - 0.2}] [expr {$vb_y - 0.2}] \
    [expr {-$bias_outer_x + 0.2}] [expr {$vb_y + 0.2}]

# M5 and M6, one device with the drains either side of vb
set switch_y [expr {$gate_wire_y + 3.7}]
place [mos pmos $switch_w $switch_l 2 conn_gates 1] 0 $switch_y
set pitch [finger_pitch $switch_l]
rect m2 -0.1 $vb_y 0.1 [expr {$switch_y - $switch_w / 2.0 + 0.13}]
foreach side {-1 1} {
    set x [expr {$side * $pitch}]
    rect via2 [expr {$x - 0.1}] [expr {$switch_y - 0.3}] [expr {$x + 0.1}] [expr {$switch_y + 0.3}]
    rect m3 [expr {$x - $side * 0.15}] [expr {$switch_y - 0.35}] \
        [expr {$side * ($riser_x + 0.3)}] [expr {$switch_y + 0.35}]
    via_stack [expr {$side * $riser_x}] $switch_y 3 4
}
set switch_pad [expr {$switch_y + $switch_w / 2.0 + 0.22}]
rect m1 -1.6 [expr {$switch_pad - 0.08}] 0.3 [expr {$switch_pad + 0.08}]
rect m1 -1.6 [expr {$switch_pad - 0.08}] -1.1 [expr {$switch_pad + 0.4}]
port_label stb m1 -1.6 $switch_pad -1.1 [expr {$switch_pad + 0.4}]
set switch_tap [expr {$switch_pad + 0.8}]
tap n -1.0 $switch_tap 1.0 [expr {$switch_tap + 0.4}]
rect nwell -1.6 [expr {$switch_y - $switch_w / 2.0 - 0.31}] 1.6 [expr {$switch_tap + 0.7}]
set switch_tap_y [expr {$switch_tap + 0.2}]

# M3
set tail_y [expr {$switch_tap + 2.2 + $tail_w / 2.0}]
place [mos nmos $tail_w $tail_l $tail_nf conn_gates 1] 0 $tail_y
set nets {}
for {set k 0} {$k <= $tail_nf} {incr k} {
    lappend nets [expr {$k % 2 ? "D" : "S"}]
}
set tail_bands [bands $tail_w {S D}]
join_stripes 0 $tail_y $tail_l $tail_nf $nets $tail_bands
set tail_pad [expr {$tail_w / 2.0 + 0.22}]
rect m1 [expr {$tail_edge - 0.6}] [expr {$tail_y - $tail_pad - 0.08}] \
    [gate_x 0 $tail_nf $tail_l] [expr {$tail_y - $tail_pad + 0.08}]
port_label vbn m1 [expr {$tail_edge - 0.6}] [expr {$tail_y - $tail_pad - 0.08}] \
    [expr {$tail_edge - 0.2}] [expr {$tail_y - $tail_pad + 0.08}]

# M1 and M2
set pair_y [expr {$tail_y + $tail_pad + 0.48 + $pair_w / 2.0 + 1.1}]
lassign [draw_pair nmos 0 $pair_y $pair_w $pair_l $pair_nf] pair_buses pair_bands
lassign $pair_buses pair_bottom1 pair_bottom2 pair_top1 pair_top2

# gp to the top gate bus, gn to the bottom one
set y [expr {($pair_top1 + $pair_top2) / 2.0}]
rect m4 [expr {-$riser_x - 0.3}] [expr {$gate_wire_y - 0.3}] [expr {-$riser_x + 0.3}] $y
rect m1 [expr {-$riser_x - 0.3}] $pair_top1 0 $pair_top2
via_stack [expr {-$riser_x}] $y 1 4
set y [expr {($pair_bottom1 + $pair_bottom2) / 2.0}]
rect m4 [expr {$riser_x - 0.3}] [expr {$gate_wire_y - 0.3}] [expr {$riser_x + 0.3}] $y
rect m1 0 $pair_bottom1 [expr {$riser_x + 0.3}] $pair_bottom2
via_stack $riser_x $y 1 4

# tail
set y1 [band_y $pair_y $pair_bands S]
set y2 [band_y $tail_y $tail_bands D]
foreach x {-1.5 -0.5 0.5 1.5} {
    rect m4 [expr {$x - 0.25}] $y2 [expr {$x + 0.25}] $y1
    via_stack $x $y1 3 4
    via_stack $x $y2 3 4
}

# R3 and R4
set load [magic::gencell_makecell sg13g2::rppd w $load_w l $load_l bar 0 guard 0 vias 0]
set load_x [expr {$load_w / 2.0 + 0.78}]
set load_y [expr {$pair_top2 + 0.6 + $load_l / 2.0 + 0.61}]
set load_end [expr {$load_l / 2.0 + 0.24}]
place $load [expr {-$load_x}] $load_y
place $load $load_x $load_y

# M7 and M8
set correction_y [expr {$load_y + $load_end + 1.645 + $correction_w / 2.0 + 0.9}]
lassign [draw_pair pmos 0 $correction_y $correction_w $correction_l $correction_nf] \
    correction_buses correction_bands
lassign $correction_buses correction_bottom1 correction_bottom2 correction_top1 correction_top2
set x [gate_x 0 $correction_fingers $correction_l]
port_label cp m1 [expr {$x - 0.1}] $correction_top1 [expr {$x + 0.1}] $correction_top2
port_label cn m1 [expr {-$x - 0.1}] $correction_bottom1 [expr {-$x + 0.1}] $correction_bottom2

# outp and outn
foreach side {-1 1} name {outp outn} net {A B} {
    set x [expr {$side * $load_x}]
    set y1 [band_y $pair_y $pair_bands $net]
    set y2 [band_y $correction_y $correction_bands $net]
    rect m4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    via_stack $x $y1 3 4 2 1
    via_stack $x $y2 3 4 2 1
    via_stack $x [expr {$load_y - $load_end}] 1 4 2 1
    port_label $name m4 [expr {$x - 0.4}] [expr {$load_y - 0.4}] [expr {$x + 0.4}] [expr {$load_y + 0.4}]
}

# vdd
set y2 [band_y $correction_y $correction_bands S]
foreach side {-1 1} {
    foreach offset [list [expr {0.7 - $load_w / 2.0}] [expr {$load_w / 2.0 - 0.7}]] {
        set x [expr {$side * $load_x + $offset}]
        set y1 [expr {$load_y + $load_end}]
        via_stack $x $y1 1 4
        via_stack $x $y2 3 4
        rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    }
}
set rail [expr {$correction_top2 + 0.5}]
set reach [expr {$correction_half + 0.8}]
tap n [expr {-$correction_half + 0.4}] $rail [expr {$correction_half - 0.4}] [expr {$rail + 0.6}]
rect nwell [expr {-$correction_half}] [expr {$correction_y - $correction_w / 2.0 - 0.31}] \
    $correction_half [expr {$rail + 0.9}]
rect m3 [expr {-$reach}] $rail $reach [expr {$rail + 0.6}]
for {set x [expr {-$correction_half + 1.0}]} {$x < $correction_half - 0.9} {set x [expr {$x + 4.0}]} {
    via_stack $x [expr {$rail + 0.3}] 1 3
}
lassign [band $correction_bands S] lower upper
rect m3 [expr {-$reach}] [expr {$correction_y + $lower}] $reach [expr {$correction_y + $upper}]
foreach side {-1 1} {
    set x [expr {$side * ($correction_half + 0.5)}]
    rect m3 [expr {$x - 0.3}] $y2 [expr {$x + 0.3}] [expr {$rail + 0.6}]
}
port_label vdd m3 -1 $rail 1 [expr {$rail + 0.6}]

# vdd down to the switches' well on m5
rect m5 -0.5 $switch_tap_y 0.5 [expr {$rail + 0.3}]
via_stack 0 $switch_tap_y 1 5
via_stack 0 [expr {$rail + 0.3}] 3 5

# substrate ring
set ring_x [expr {$cap_outer + 1.5}]
set ring_bottom -1.5
set ring_top [expr {max($bias_y + $segment / 2.0 + 0.61, $cap_top, $rail + 0.9) + 1.5}]
tap p [expr {-$ring_x - 0.8}] [expr {$ring_bottom - 0.8}] [expr {$ring_x + 0.8}] $ring_bottom
tap p [expr {-$ring_x - 0.8}] $ring_top [expr {$ring_x + 0.8}] [expr {$ring_top + 0.8}]
foreach x [list [expr {-$ring_x - 0.8}] $ring_x] {
    tap p $x [expr {$ring_bottom + 0.2}] [expr {$x + 0.8}] [expr {$ring_top - 0.2}]
    rect psd $x $ring_bottom [expr {$x + 0.8}] $ring_top
    rect m1 $x $ring_bottom [expr {$x + 0.8}] $ring_top
}
port_label vss m1 [expr {-$ring_x - 0.8}] [expr {$ring_bottom - 0.8}] [expr {-$ring_x}] $ring_bottom

# vss
rect m5 [expr {$cap_outer - 0.4}] [expr {$cap_top - 4}] [expr {$ring_x + 0.8}] [expr {$cap_top - 2}]
foreach offset {-3.7 -3.0 -2.3} {
    via_stack [expr {$ring_x + 0.4}] [expr {$cap_top + $offset}] 1 5
}
lassign [band $tail_bands S] lower upper
set y [band_y $tail_y $tail_bands S]
rect m3 [expr {-$tie_x - 0.4}] [expr {$tail_y + $lower}] [expr {$ring_x + 0.8}] [expr {$tail_y + $upper}]
via_stack [expr {$ring_x + 0.4}] $y 1 3

# substrate ties within 20 um of the tail and the pair (LU.b)
foreach side {-1 1} {
    set x [expr {$side * $tie_x}]
    tap p [expr {$x - 0.4}] [expr {$tail_y - $tail_w / 2.0 + 0.3}] \
        [expr {$x + 0.4}] [expr {$pair_y + $pair_w / 2.0}]
    via_stack $x $y 1 3
}

# vtia
port_label vtia m6 [expr {-$cap_x - 1}] [expr {$cap_y - 1}] [expr {-$cap_x + 1}] [expr {$cap_y + 1}]

close_cell $cell
quit -noprompt
