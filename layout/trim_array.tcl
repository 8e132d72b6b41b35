set trim_array_build 1
source [file join [file dirname [info script]] trim_unit.tcl]

start_cell trim_array

set first 16.0
set last [expr {$first + 16 * $trim(pitch)}]
set fixed [expr {$last + $trim(pitch)}]
set right [expr {$fixed + 1.2}]
lassign $trim(out) out_bottom out_top
lassign $trim(in) in_bottom in_top

# rails and the well under the whole row, in a substrate tie ring whose
# lower side is the vss rail
lassign $trim(vss) vss_bottom vss_top
lassign $trim(vdd) vdd_bottom vdd_top
ptap_ring -1.1 $vss_bottom [expr {$right + 1.1}] [expr {$in_top + 1.5}] [expr {$vss_top - $vss_bottom}]
ntap_strip 0.3 $vdd_bottom [expr {$right - 0.3}] $vdd_top
rect nwell 0.0 [lindex $trim(well) 0] $right [lindex $trim(well) 1]

# units x1 to x15 between two dummies, with the bit that switches each
set branches {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3}
trim_unit dummy_left $first dummy
foreach bit $branches unit {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    trim_unit x$unit [expr {$first + $unit * $trim(pitch)}] $bit
}
trim_unit dummy_right $last dummy

# out and in buses
set end [expr {$first + 15 * $trim(pitch) + 0.5}]
rect m3 [expr {$first - 1.45}] $out_bottom [expr {$fixed + 0.5}] $out_top
rect m3 [expr {$first + $trim(pitch) - 0.5}] $in_bottom [expr {$fixed + 0.5}] $in_top

# fixed R1 beyond the right dummy, its lower end down to out on Metal4
set main_l 6.38
set yr [expr {$in_bottom - $main_l / 2.0 - 0.7}]
device rppd R1 $fixed $yr w 1 l $main_l guard 0 bar 0
rect m2 [expr {$fixed - 0.43}] [expr {$yr + $main_l / 2.0}] [expr {$fixed + 0.43}] [expr {$in_top - 0.05}]
rect via2 [expr {$fixed - 0.2}] [expr {$in_bottom + 0.2}] [expr {$fixed + 0.2}] [expr {$in_top - 0.2}]
set bottom [expr {$yr - $main_l / 2.0 - 0.24}]
stack 2 4 [expr {$fixed - 0.25}] [expr {$bottom - 0.25}] [expr {$fixed + 0.25}] [expr {$bottom + 0.25}]
rect m4 [expr {$fixed - 0.25}] [expr {$out_bottom + 0.05}] [expr {$fixed + 0.25}] $bottom
rect via3 [expr {$fixed - 0.2}] [expr {$out_bottom + 0.1}] [expr {$fixed + 0.2}] [expr {$out_top - 0.1}]

# feedback branch C1, MNF and MPF in the free corner above the bit buffers.
# The switch hangs from the in bus, so that its junctions load in rather
# than the amplifier output, and out reaches the top plate of C1 from the
# left dummy's Metal4 riser.
set xf_p [expr {$first - 5.4}]
set xf_n [expr {$first - 2.6}]
set yf_p [expr {$in_bottom - 2.62}]
set yf_n [expr {$in_bottom - 3.12}]
device sg13_lv_nmos MNF $xf_n $yf_n w 6 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0
device sg13_lv_pmos MPF $xf_p $yf_p w 5 l 0.13 nf 4 guard 0 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0

# well tie, fed from the vdd rail
set tap_x [expr {$xf_p - 2.7}]
rect nwell [expr {$tap_x - 0.31}] [expr {$yf_p - 2.715}] [expr {$xf_p + 1.48}] [expr {$yf_p + 2.905}]
tap n $tap_x [expr {$yf_p - 2.4}] [expr {$tap_x + 0.8}] [expr {$yf_p + 2.5}]
rect m1 [expr {$tap_x + 0.1}] [expr {$vdd_top - 0.3}] [expr {$tap_x + 0.7}] [expr {$yf_p - 2.3}]

# in: the even pmos strips and the right nmos strip up into the bus
rect m3 [expr {$xf_p - 1.32}] $in_bottom [expr {$first + $trim(pitch) - 0.5}] $in_top
foreach x [list [expr {$xf_p - 1.02}] $xf_p [expr {$xf_p + 1.02}] [expr {$xf_n + 0.255}]] {
    rect m2 [expr {$x - 0.1}] [expr {$yf_p - 0.7}] [expr {$x + 0.1}] [expr {$in_top - 0.05}]
    rect via1 [expr {$x - 0.1}] [expr {$yf_p - 0.65}] [expr {$x + 0.1}] [expr {$in_bottom - 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$in_bottom + 0.1}] [expr {$x + 0.1}] [expr {$in_top - 0.1}]
}

# cf: the odd pmos strips and the left nmos strip to a bar over the lower
# halves, and down to the bottom plate of C1
set cf_bottom [expr {$yf_p - 2.2}]
set cf_top [expr {$yf_p - 1.0}]
rect m3 [expr {$xf_p - 0.75}] $cf_bottom [expr {$xf_n - 0.1}] $cf_top
foreach x [list [expr {$xf_p - 0.51}] [expr {$xf_p + 0.51}] [expr {$xf_n - 0.255}]] {
    rect m2 [expr {$x - 0.1}] [expr {$cf_bottom + 0.05}] [expr {$x + 0.1}] [expr {$cf_top - 0.05}]
    rect via1 [expr {$x - 0.1}] [expr {$cf_bottom + 0.1}] [expr {$x + 0.1}] [expr {$cf_top - 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$cf_bottom + 0.1}] [expr {$x + 0.1}] [expr {$cf_top - 0.1}]
}
set xc [expr {$first - 3.0}]
set yc [expr {$in_bottom - 7.12}]
set gate_y [expr {$yc - 2.7}]
device cap_cmim C1 $xc $yc w 3 l 3
stack 3 5 [expr {$xf_p + 1.3}] $cf_bottom [expr {$xf_n - 0.55}] $cf_top
rect m5 [expr {$xf_p + 1.3}] [expr {$yc + 2.0}] [expr {$xf_n - 0.55}] $cf_bottom

# out: the top plate across to the dummy's riser. Magic wants 1.12 um
# between a TopVia1 and the MIM contact, hence C1 sits 3 um from the riser.
via_stack $first $yc 4 6
rect m6 $xc [expr {$yc - 0.82}] [expr {$first + 0.66}] [expr {$yc + 0.82}]

# gates: sel3 on Metal4 up from the drain riser of its buffer (bit 3's
# first inverter below) and under C1 to the nmos, away from the out riser,
# and selb3 down to its line
set sel_x [expr {1.0 + 3.2 * 3 + 0.305}]
rect m4 [expr {$sel_x - 0.15}] [expr {$trim(pmos) + 0.2}] [expr {$sel_x + 0.15}] [expr {$gate_y + 0.15}]
rect m3 [expr {$sel_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$xf_n + 0.15}] [expr {$gate_y + 0.15}]
rect via3 [expr {$sel_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$sel_x + 0.1}] [expr {$gate_y + 0.1}]
rect m2 [expr {$xf_n - 0.1}] [expr {$gate_y - 0.15}] [expr {$xf_n + 0.1}] [expr {$yf_n - 3.0}]
rect via2 [expr {$xf_n - 0.1}] [expr {$gate_y - 0.1}] [expr {$xf_n + 0.1}] [expr {$gate_y + 0.1}]
set selb [lindex $trim(selb) 3]
set selb_x [expr {$xf_n - 0.8}]
rect m2 [expr {$xf_p + 0.9}] [expr {$yf_p - 2.725}] [expr {$selb_x + 0.1}] [expr {$yf_p - 2.525}]
rect m2 [expr {$selb_x - 0.1}] [expr {$selb - 0.15}] [expr {$selb_x + 0.1}] [expr {$yf_p - 2.525}]
rect via2 [expr {$selb_x - 0.1}] [expr {$selb - 0.1}] [expr {$selb_x + 0.1}] [expr {$selb + 0.1}]

# bit buffers: the first inverter of each pair makes sel from the trim bit,
# the second makes selb from sel
set yn 7.0
set yp $trim(pmos)
foreach bit {0 1 2 3} {
    set sel [lindex $trim(sel) $bit]
    set selb [lindex $trim(selb) $bit]
    set xa [expr {1.0 + 3.2 * $bit}]
    set xb [expr {$xa + 1.6}]
    # sources down and up to the rails, gates on Metal1, drains up to Metal4
    foreach x [list $xa $xb] side {a b} {
        device sg13_lv_nmos MN$bit$side $x $yn w 0.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0 viadrn 0
        device sg13_lv_pmos MP$bit$side $x $yp w 1 l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0 viadrn 0
        rect m1 [expr {$x - 0.385}] 0.5 [expr {$x - 0.125}] $yn
        rect m1 [expr {$x - 0.385}] [expr {$yp + 0.3}] [expr {$x - 0.125}] 20.3
        rect m1 [expr {$x - 0.13}] [expr {$yn + 0.295}] [expr {$x + 0.13}] [expr {$yp - 0.545}]
        rect m2 [expr {$x + 0.155}] [expr {$yn - 0.8}] [expr {$x + 0.355}] [expr {$yn + 0.1}]
        foreach y [list [expr {$yn - 0.4}] [expr {$yp + 0.095}]] {
            rect m3 [expr {$x + 0.11}] [expr {$y - 0.2}] [expr {$x + 0.51}] [expr {$y + 0.2}]
            rect via2 [expr {$x + 0.155}] [expr {$y - 0.125}] [expr {$x + 0.355}] [expr {$y + 0.125}]
            rect via3 [expr {$x + 0.205}] [expr {$y - 0.1}] [expr {$x + 0.405}] [expr {$y + 0.1}]
        }
    }

    # sel from the first drain down to its line and across to the second gate,
    # selb from the second drain up to its line
    rect m4 [expr {$xa + 0.155}] [expr {$sel - 0.15}] [expr {$xa + 0.455}] [expr {$yp + 0.295}]
    rect via3 [expr {$xa + 0.205}] [expr {$sel - 0.1}] [expr {$xa + 0.405}] [expr {$sel + 0.1}]
    rect m4 [expr {$xb + 0.155}] [expr {$yn - 0.6}] [expr {$xb + 0.455}] [expr {$selb + 0.15}]
    rect via3 [expr {$xb + 0.205}] [expr {$selb - 0.1}] [expr {$xb + 0.405}] [expr {$selb + 0.1}]
    rect m3 [expr {$xa + 0.155}] 10.35 [expr {$xb + 0.1}] 10.65
    rect via3 [expr {$xa + 0.205}] 10.4 [expr {$xa + 0.405}] 10.6
    rect m2 [expr {$xb - 0.13}] 10.22 [expr {$xb + 0.13}] 10.78
    rect via1 [expr {$xb - 0.1}] 10.4 [expr {$xb + 0.1}] 10.6
    rect via2 [expr {$xb - 0.1}] 10.4 [expr {$xb + 0.1}] 10.6

    rect m3 [expr {$xa + 0.155}] [expr {$sel - 0.15}] $end [expr {$sel + 0.15}]
    rect m3 [expr {$xb + 0.155}] [expr {$selb - 0.15}] $end [expr {$selb + 0.15}]
    pin trim$bit 1 [expr {$xa - 0.13}] 8.0 [expr {$xa + 0.13}] 9.0
}

pin in 3 [expr {$first + $trim(pitch) - 0.5}] $in_bottom [expr {$first + $trim(pitch) + 0.5}] $in_top
pin out 3 [expr {$fixed - 0.5}] $out_bottom [expr {$fixed + 0.5}] $out_top
pin vss 1 0.4 [expr {$vss_bottom + 0.1}] 1.4 [expr {$vss_top - 0.1}]
pin vdd 1 0.4 [expr {$vdd_bottom + 0.1}] 1.4 [expr {$vdd_top - 0.1}]

finish_cell trim_array
quit -noprompt
