source [file join [file dirname [info script]] common.tcl]

# rows of the unit, bottom to top; the trim array uses the same rows
set trim(vss) {0.0 0.8}
set trim(sel) {1.3 1.9 2.5 3.1}
set trim(nmos) 6.85
set trim(pmos) 14.14
set trim(out) {8.05 13.64}
set trim(selb) {17.5 18.1 18.7 19.3}
set trim(vdd) {19.95 20.75}
set trim(well) {11.235 21.06}
set trim(res) 46.56
set trim(res_l) 47.75
set trim(in) {71.42 72.02}
set trim(pitch) 3.0

# one unit centred on x: rppd from in to mid, then the transmission gate
# from mid to out. A dummy keeps the devices of a unit with every terminal
# on out, so that the match drops it as shorted.
proc trim_unit {name x bit} {
    global trim
    set yn $trim(nmos)
    set yp $trim(pmos)
    set yr $trim(res)
    lassign $trim(out) out_bottom out_top
    lassign $trim(in) in_bottom in_top

    device rppd ${name}_r $x $yr w 0.5 l $trim(res_l) guard 0 bar 0
    device sg13_lv_nmos ${name}_n $x $yn w 6 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0
    device sg13_lv_pmos ${name}_p $x $yp w 5 l 0.13 nf 4 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0

    # drains on out: the right nmos strip and the even pmos strips
    rect m2 [expr {$x + 0.155}] [expr {$out_bottom + 0.05}] [expr {$x + 0.355}] [expr {$yn + 2.9}]
    rect via1 [expr {$x + 0.155}] [expr {$out_bottom + 0.1}] [expr {$x + 0.355}] [expr {$yn + 2.85}]
    rect via2 [expr {$x + 0.155}] [expr {$out_bottom + 0.1}] [expr {$x + 0.355}] [expr {$yn + 2.85}]
    strips_up $x 4 0.51 0 [expr {$yp - 2.34}] [expr {$out_top - 0.14}]

    # mid: odd pmos strips to a bar, the left nmos strip up to the pmos strip
    rect m3 [expr {$x - 0.75}] [expr {$yp + 0.1}] [expr {$x + 0.75}] [expr {$yp + 1.9}]
    strips_up $x 4 0.51 1 [expr {$yp + 0.2}] [expr {$yp + 1.8}]
    rect m2 [expr {$x - 0.61}] [expr {$yn + 2.4}] [expr {$x - 0.41}] [expr {$yp - 1.89}]
    rect via1 [expr {$x - 0.61}] [expr {$yp - 2.44}] [expr {$x - 0.41}] [expr {$yp - 1.94}]
    rect m2 [expr {$x - 0.61}] [expr {$yn + 2.4}] [expr {$x - 0.155}] [expr {$yn + 2.95}]
    rect via1 [expr {$x - 0.355}] [expr {$yn + 2.45}] [expr {$x - 0.155}] [expr {$yn + 2.9}]

    # mid up to the bottom of the resistor on Metal4
    set bottom [expr {$yr - $trim(res_l) / 2.0 - 0.24}]
    stack 2 4 [expr {$x - 0.25}] [expr {$bottom - 0.25}] [expr {$x + 0.25}] [expr {$bottom + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$yp + 0.15}] [expr {$x + 0.25}] $bottom
    rect via3 [expr {$x - 0.2}] [expr {$yp + 0.2}] [expr {$x + 0.2}] [expr {$yp + 1.8}]

    set top [expr {$yr + $trim(res_l) / 2.0 + 0.24}]
    set gate_n [expr {$yn - 2.98}]
    set gate_p [expr {$yp + 2.62}]
    # a dummy ties both resistor ends, the mid bar and both gates to out
    if {$bit eq "dummy"} {
        stack 2 4 [expr {$x - 0.25}] [expr {$top - 0.25}] [expr {$x + 0.25}] [expr {$top + 0.25}]
        rect m4 [expr {$x - 0.25}] [expr {$gate_n - 0.37}] [expr {$x + 0.25}] $top
        rect via3 [expr {$x - 0.2}] [expr {$out_bottom + 0.1}] [expr {$x + 0.2}] [expr {$out_top - 0.1}]
        rect m3 [expr {$x - 1.45}] $out_bottom [expr {$x + 1.45}] $out_top
        rect m2 [expr {$x - 0.1}] [expr {$gate_n - 0.76}] [expr {$x + 0.1}] $gate_n
        rect m3 [expr {$x - 0.2}] [expr {$gate_n - 0.37}] [expr {$x + 0.2}] [expr {$gate_n + 0.08}]
        rect via2 [expr {$x - 0.1}] [expr {$gate_n - 0.245}] [expr {$x + 0.1}] [expr {$gate_n - 0.045}]
        rect via3 [expr {$x - 0.15}] [expr {$gate_n - 0.3}] [expr {$x + 0.15}] [expr {$gate_n + 0.01}]
        rect m2 [expr {$x + 0.155}] [expr {$gate_p - 0.14}] [expr {$x + 0.355}] [expr {$gate_p + 0.15}]
        rect m3 [expr {$x - 0.25}] [expr {$gate_p - 0.26}] [expr {$x + 0.45}] [expr {$gate_p + 0.24}]
        rect via2 [expr {$x + 0.155}] [expr {$gate_p - 0.095}] [expr {$x + 0.355}] [expr {$gate_p + 0.105}]
        rect via3 [expr {$x - 0.2}] [expr {$gate_p - 0.16}] [expr {$x + 0.1}] [expr {$gate_p + 0.14}]
        return
    }

    # in: the top of the resistor up to the in bus
    rect m2 [expr {$x - 0.18}] [expr {$top - 0.2}] [expr {$x + 0.18}] [expr {$in_top - 0.05}]
    rect via2 [expr {$x - 0.1}] [expr {$in_bottom + 0.2}] [expr {$x + 0.1}] [expr {$in_top - 0.2}]

    # gates down to sel and up to selb of the unit's bit
    set line [lindex $trim(sel) $bit]
    rect m2 [expr {$x - 0.1}] [expr {$line - 0.15}] [expr {$x + 0.1}] $gate_n
    rect via2 [expr {$x - 0.1}] [expr {$line - 0.1}] [expr {$x + 0.1}] [expr {$line + 0.1}]
    set line [lindex $trim(selb) $bit]
    rect m2 [expr {$x - 0.865}] $gate_p [expr {$x - 0.665}] [expr {$line + 0.15}]
    rect via2 [expr {$x - 0.865}] [expr {$line - 0.1}] [expr {$x - 0.665}] [expr {$line + 0.1}]
}

# alone, the unit on bit 0 with its own rails and buses
if {![info exists trim_array_build]} {
    start_cell trim_unit
    trim_unit unit 0.0 0
    set left [expr {-$trim(pitch) / 2.0}]
    set right [expr {$trim(pitch) / 2.0}]
    set label [expr {$left + 0.5}]
    ptap_strip $left [lindex $trim(vss) 0] $right [lindex $trim(vss) 1]
    ntap_strip $left [lindex $trim(vdd) 0] $right [lindex $trim(vdd) 1]
    rect nwell $left [lindex $trim(well) 0] $right [lindex $trim(well) 1]
    foreach name {sel selb} line [list [lindex $trim(sel) 0] [lindex $trim(selb) 0]] {
        rect m3 $left [expr {$line - 0.15}] $right [expr {$line + 0.15}]
        pin $name 3 $left [expr {$line - 0.15}] $label [expr {$line + 0.15}]
    }
    foreach name {out in} {
        rect m3 $left [lindex $trim($name) 0] $right [lindex $trim($name) 1]
        pin $name 3 $left [lindex $trim($name) 0] $label [lindex $trim($name) 1]
    }
    pin vss 1 $left [lindex $trim(vss) 0] $label [lindex $trim(vss) 1]
    pin vdd 1 $left [lindex $trim(vdd) 0] $label [lindex $trim(vdd) 1]
    finish_cell trim_unit
    quit -noprompt
}
