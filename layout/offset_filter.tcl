source [file join [file dirname [info script]] common.tcl]

# device sizes
set cap_side 57.7        ;# C1, C2
set res_w 0.5            ;# R1, R2
set res_l 75.0
set res_bends 3
set res_space 0.18
set switch_w 2.0         ;# M1 to M4
set switch_l 0.13

set cell offset_filter

# R1 and R2 come from the kit's KLayout PCell, which draws the bent rhigh
# that the schematic names (four stripes of l in series). Magic's own snake
# with an even number of stripes extracts with one terminal only.
set res_cell rhigh_filter
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python]
set script [open $res_cell.py w]
puts $script [string map [list @LIBRARY@ $library @CELL@ $res_cell @W@ $res_w @L@ $res_l \
    @B@ $res_bends @PS@ $res_space] {
import shutil
import sys
import tempfile
sys.path[:0] = ["@LIBRARY@", "@LIBRARY@/pycell4klayout-api/source/python"]

# the kit's library writes its preprocessed modules under fixed names in the temporary
# folder and deletes them, so builds that run at once each need a folder of their own
tempfile.tempdir = tempfile.mkdtemp()
import pya
import sg13g2_pycell_lib

layout = pya.Layout()
cell = layout.create_cell("rhigh", "SG13_dev", {"w": "@W@u", "l": "@L@u", "b": @B@, "ps": "@PS@u"})
flat = layout.create_cell("@CELL@")
flat.copy_tree(cell)
layout.delete_cell(cell.cell_index())
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write("@CELL@.gds", options)
shutil.rmtree(tempfile.tempdir)
}]
close $script
exec $python $res_cell.py 2>@1
gds readonly true
gds read $res_cell.gds
gds readonly false

start_cell $cell

# a cell turned by orient with its own origin at x y
proc place_turned {name orient x y} {
    box 0 0 0 0
    getcell $name $orient child 0 0 parent [um $x] [um $y]
}

# a single cut of level (1 is Via1) centred on x y
proc cut {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# rows: p side (R1, M1, M3) above n side (R2, M2, M4)
set row_n 2.0
set row_p [expr {$row_n + 4.0}]

# columns
set well_x 0.61
set pmos_x 2.6
set nmos_x [expr {$pmos_x + 3.0}]
set ptap_x [expr {$nmos_x + 2.2}]
set riser_n [expr {$nmos_x + 3.1}]
set riser_p [expr {$nmos_x + 4.3}]
set res_x [expr {$nmos_x + 6.0}]
set jog_x [expr {$res_x - 0.755}]

# switches, turned so that source and drain run along the rows
set pmos [mos pmos $switch_w $switch_l 1]
set nmos [mos nmos $switch_w $switch_l 1]
foreach y [list $row_p $row_n] {
    place_turned $pmos 90 $pmos_x $y
    place_turned $nmos 90 $nmos_x $y
}

# resistors, stripes along x with both ends at the switches; the PCell's
# origin is the outer corner of its first stripe
set res_half [expr {(($res_bends + 1) * $res_w + $res_bends * $res_space) / 2.0}]
foreach y [list $row_p $row_n] {
    place_turned $res_cell 90 $res_x [expr {$y + $res_half}]
}

# filter node on the upper track, output on the lower, both on Metal2 from
# the switches to the resistor ends
foreach y [list $row_p $row_n] {
    rect m2 [expr {$pmos_x - 0.97}] [expr {$y + 0.155}] [expr {$jog_x + 0.15}] [expr {$y + 0.355}]
    rect m2 [expr {$pmos_x - 0.97}] [expr {$y - 0.355}] [expr {$jog_x + 0.15}] [expr {$y - 0.155}]
    foreach side {1 -1} {
        set end [expr {$y + $side * 1.02}]
        rect m1 [expr {$jog_x - 0.15}] [expr {$end - 0.23}] [expr {$res_x - 0.15}] [expr {$end + 0.23}]
        cut 1 $jog_x $end
        rect m2 [expr {$jog_x - 0.15}] [expr {$y + $side * 0.155}] \
            [expr {$jog_x + 0.15}] [expr {$end + $side * 0.15}]
    }
}

# C1 left, C2 right, the same way up
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap_bottom [expr {$row_p + 2.0}]
set cap_y [expr {$cap_bottom + $cap_half}]
set cap_top [expr {$cap_bottom + 2 * $cap_half}]
set gap 2.5
set left_x $cap_half
set right_x [expr {3 * $cap_half + $gap}]
place $cap $left_x $cap_y
place $cap $right_x $cap_y

# fp from the top plate of C1 to the bottom plate of C2, fn the other way
set inner [expr {2 * $cap_half}]
set outer [expr {$inner + $gap}]
foreach name {fp fn} y [list [expr {$cap_y + 15.0}] [expr {$cap_y - 15.0}]] {
    if {$name eq "fp"} {
        set x [expr {$inner + 0.7}]
        rect m6 [expr {$inner - 1.5}] [expr {$y - 1.08}] [expr {$x + 0.66}] [expr {$y + 1.08}]
        rect m5 [expr {$x - 0.41}] [expr {$y - 0.83}] [expr {$outer + 0.5}] [expr {$y + 0.83}]
    } else {
        set x [expr {$outer - 0.7}]
        rect m5 [expr {$inner - 0.5}] [expr {$y - 0.83}] [expr {$x + 0.41}] [expr {$y + 0.83}]
        rect m6 [expr {$x - 0.66}] [expr {$y - 1.08}] [expr {$outer + 1.5}] [expr {$y + 1.08}]
    }
    via_stack $x $y 5 6 1 2
}

# fp and fn out on the top plates at the upper edge
foreach name {fp fn} x [list $left_x $right_x] {
    rect m6 [expr {$x - 1.0}] [expr {$cap_top - 2.0}] [expr {$x + 1.0}] $cap_top
    port_label $name m6 [expr {$x - 1.0}] [expr {$cap_top - 0.5}] [expr {$x + 1.0}] $cap_top
}

# fn from the n row up to a tab under the bottom plate of C1; Magic wants
# no Via4 next to the MIM
set y [expr {$cap_bottom - 0.5}]
cut 2 $riser_n [expr {$row_n + 0.255}]
rect m3 [expr {$riser_n - 0.15}] [expr {$row_n + 0.105}] [expr {$riser_n + 0.15}] $y
via_stack $riser_n $y 3 5
rect m5 [expr {$riser_n - 0.3}] [expr {$y - 0.2}] [expr {$riser_n + 0.3}] $cap_bottom

# fp from the p row up to the top plate of C1, under the bottom plate
set y [expr {$cap_bottom - 0.75}]
cut 2 $riser_p [expr {$row_p + 0.255}]
rect m3 [expr {$riser_p - 0.15}] [expr {$row_p + 0.105}] [expr {$riser_p + 0.15}] $y
via_stack $riser_p $y 3 6
rect m6 [expr {$riser_p - 0.9}] [expr {$y - 0.66}] [expr {$riser_p + 0.9}] [expr {$cap_bottom + 2.0}]

# outp and outn down to the lower edge
foreach name {outp outn} x [list [expr {$pmos_x - 0.5}] [expr {$pmos_x + 0.5}]] y [list $row_p $row_n] {
    cut 2 $x [expr {$y - 0.255}]
    rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y - 0.105}]
    port_label $name m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4
}

# stb and st on the gate pads, down to the lower edge
foreach name {stb st} x1 [list [expr {$pmos_x - 1.44}] [expr {$nmos_x + 1.14}]] {
    set x2 [expr {$x1 + 0.3}]
    rect m1 $x1 0 $x2 [expr {$row_p + 0.13}]
    port_label $name m1 $x1 0 $x2 0.4
}

# the gate pads left open, grown to the least Metal1 area
foreach y [list $row_p $row_n] {
    rect m1 [expr {$pmos_x + 1.14}] [expr {$y - 0.3}] [expr {$pmos_x + 1.3}] [expr {$y + 0.3}]
    rect m1 [expr {$nmos_x - 1.3}] [expr {$y - 0.3}] [expr {$nmos_x - 1.14}] [expr {$y + 0.3}]
}

# vdd: well tie beside the pmos pair, out on the left edge
tap n [expr {$well_x - 0.3}] [expr {$row_n - 0.69}] [expr {$well_x + 0.3}] [expr {$row_p + 0.69}]
rect nwell 0 [expr {$row_n - 1.0}] [expr {$pmos_x + 1.31}] [expr {$row_p + 1.0}]
set y [expr {($row_n + $row_p) / 2.0}]
rect m1 0 [expr {$y - 0.5}] [expr {$well_x + 0.3}] [expr {$y + 0.5}]
port_label vdd m1 0 [expr {$y - 0.5}] 0.4 [expr {$y + 0.5}]

# vss: substrate tie beside the nmos pair, out on the lower edge
tap p [expr {$ptap_x - 0.4}] 0 [expr {$ptap_x + 0.4}] [expr {$row_p + 1.0}]
port_label vss m1 [expr {$ptap_x - 0.4}] 0 [expr {$ptap_x + 0.4}] 0.4

close_cell $cell
quit -noprompt
