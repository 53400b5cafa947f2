# Body shared by the extractor scripts, sourced once the cell's sizes, M4 rows and M4 roles are set

if {$m1a_units % 2} {error "M1a needs an even unit count for a common centroid"}
set half [lrepeat [expr {$m1a_units / 2}] A]
set m1_pattern [concat D $half [lrepeat $m1b_units B] $half D]
set m2_pattern [pair_pattern A B $m2_units]

cellname rename (UNNAMED) ${cell}_draft
load ${cell}_draft

# channel columns and the left end of every row
lassign [channel_columns $channel_nets] columns row_x
set grid_x [expr {$row_x + 1.0}]

# MIM grid, bottom plates joined on metal3 down to the ring
set cap_rows [expr {($cap_units + $cap_columns - 1) / $cap_columns}]
set pitch_x [expr {$cap_w + 2.86}]
set pitch_y [expr {$cap_l + 2.0}]
set cap_base 3.0
set straps {}

# The generator's own check would clip W and L to 30 um, so the cell is made
# without it. It centres the cell on the outline, which holds the bottom
# plate's contact strip on the right, so the MIM itself sits 0.73 um left.
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_w l $cap_l nx 1 ny 1]
for {set i 0} {$i < $cap_units} {incr i} {
    set cx [expr {$grid_x + $cap_w / 2.0 + ($i % $cap_columns) * $pitch_x}]
    set cy [expr {$cap_base + $cap_l / 2.0 + ($i / $cap_columns) * $pitch_y}]
    box values 0 0 0 0
    getcell $cap child -0.73um 0 parent [snapped $cx]um [snapped $cy]um
    lappend straps $cx $cy
}
set plate_right [expr {$grid_x + ($cap_columns - 1) * $pitch_x + $cap_w + 1.66}]
set plate_top [expr {$cap_base + ($cap_rows - 1) * $pitch_y + $cap_l + 0.2}]
rect m3 [expr {$grid_x - 0.2}] -0.3 $plate_right $plate_top

# top plates up to a metal4 bus and down to the S column
set bus_y [expr {$plate_top + 2.0}]
foreach {cx cy} $straps {
    rect m4 [expr {$cx - 1.0}] $cy [expr {$cx + 1.0}] [expr {$bus_y + 0.5}]
}
set s_column [dict get $columns S]
set strap_right [expr {$grid_x + $cap_w / 2.0 + (min($cap_units, $cap_columns) - 1) * $pitch_x + 1.0}]
rect m4 [expr {$s_column - 0.4}] [expr {$bus_y - 0.5}] $strap_right [expr {$bus_y + 0.5}]
via_stack $s_column $bus_y 3 4
column_reach S $bus_y

# transistor rows, bottom to top
set ring_right [expr {$plate_right + 1.2}]
set rows [list \
    nfet_01v8 $m2_w $m2_l $m2_pattern {A {NB NB VSS} B {S NB VSS}} \
    nfet_01v8_lvt $m1_w $m1_l $m1_pattern {A {DA G SR} B {DB G X}}]
foreach pattern $m4_rows {
    lappend rows nfet_01v8_lvt $m4_w $m4_l $pattern $m4_roles
}

# the ring's right side follows the widest row, so measure the rows first
foreach {device w l pattern roles} $rows {
    set ring_right [expr {max($ring_right, $row_x + [row_width $pattern $w $l] + 1.2)}]
}
set y [expr {$bus_y + 1.5}]
foreach {device w l pattern roles} $rows {
    set yc [expr {$y + [row_below $w]}]
    draw_row $device $w $l $pattern $roles $yc $row_x $columns 0 $ring_right
    set y [expr {$yc + [row_above $w] + $row_gap}]
}
set ring_top [expr {$y - $row_gap + 1.0}]

draw_columns $columns
guard_ring 0 0 $ring_right $ring_top

# bottom plates to the ring
for {set x [expr {$grid_x + 1.0}]} {$x < $plate_right - 1.0} {set x [expr {$x + 2.0}]} {
    via_stack $x 0 1 3
}

# ports on metal, in the schematic's order
foreach net $channel_nets {
    set top [tcl::mathfunc::max {*}$reach($net)]
    label_net $net m3 [dict get $columns $net] [expr {$top + 0.1}] \
        [expr {[lsearch $ports $net] + 1}]
}
label_net VSS m1 0 [expr {$ring_top / 2.0}] 1

flatten $cell
load $cell
file mkdir build/layout
save build/layout/$cell.mag
puts "$cell: [format %.2f $ring_right] x [format %.2f $ring_top] um inside the ring centre lines"
quit -noprompt
