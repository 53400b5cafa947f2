# Body shared by the extractor scripts, sourced once the cell's sizes, floorplan, M4 roles
# and, for a stacked cell, M4 rows are set

if {$m1a_units % 2} {error "M1a needs an even unit count for a common centroid"}
if {$m2_units % 2} {error "M2a and M2b need even unit counts for a common centroid"}
set half [lrepeat [expr {$m1a_units / 2}] A]
set m1_pattern [concat D $half [lrepeat $m1b_units B] $half D]
set m2_pattern [pair_pattern A B $m2_units]
set m1_roles {A {DA G SR} B {DB G X}}
set m2_roles {A {NB NB VSS} B {S NB VSS}}

cellname rename (UNNAMED) ${cell}_draft
load ${cell}_draft

# MIM grid with its lower left plate corner at x0, bottom plates joined on
# metal3 down to the ring, top plates on metal4 up to a bus and over to the
# S column. Returns the plate's right end and the bus height.
proc draw_mim {x0 columns} {
    global cap_w cap_l cap_units cap_columns
    set cap_rows [expr {($cap_units + $cap_columns - 1) / $cap_columns}]
    set pitch_x [expr {$cap_w + 2.86}]
    set pitch_y [expr {$cap_l + 2.0}]
    set base 3.0

    # The generator's own check would clip W and L to 30 um, so the cell is
    # made without it. It centres the cell on the outline, which holds the
    # bottom plate's contact strip on the right, so the MIM sits 0.73 um left.
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $cap_w l $cap_l nx 1 ny 1]
    set straps {}
    for {set i 0} {$i < $cap_units} {incr i} {
        set cx [expr {$x0 + $cap_w / 2.0 + ($i % $cap_columns) * $pitch_x}]
        set cy [expr {$base + $cap_l / 2.0 + ($i / $cap_columns) * $pitch_y}]
        box values 0 0 0 0
        getcell $cap child -0.73um 0 parent [snapped $cx]um [snapped $cy]um
        lappend straps $cx $cy
    }
    set plate_right [expr {$x0 + ($cap_columns - 1) * $pitch_x + $cap_w + 1.66}]
    set plate_top [expr {$base + ($cap_rows - 1) * $pitch_y + $cap_l + 0.2}]
    rect m3 [expr {$x0 - 0.2}] -0.3 $plate_right $plate_top
    for {set x [expr {$x0 + 1.0}]} {$x < $plate_right - 1.0} {set x [expr {$x + 2.0}]} {
        via_stack $x 0 1 3
    }

    set bus_y [expr {$plate_top + 2.0}]
    foreach {cx cy} $straps {
        rect m4 [expr {$cx - 1.0}] $cy [expr {$cx + 1.0}] [expr {$bus_y + 0.5}]
    }
    set s_column [dict get $columns S]
    set strap_right [expr {$x0 + $cap_w / 2.0 + (min($cap_units, $cap_columns) - 1) * $pitch_x + 1.0}]
    rect m4 [expr {$s_column - 0.4}] [expr {$bus_y - 0.5}] $strap_right [expr {$bus_y + 0.5}]
    via_stack $s_column $bus_y 3 4
    column_reach S $bus_y
    return [list $plate_right $bus_y]
}

proc row_height {w} {return [expr {[row_below $w] + [row_above $w]}]}

if {$floorplan eq "stacked"} {
    # MIM at the bottom, then M2, M1 and the M4 rows above it, every row
    # starting right of the channel
    lassign [channel_columns $channel_nets] columns row_x
    lassign [draw_mim [expr {$row_x + 1.0}] $columns] plate_right bus_y

    set rows [list \
        nfet_01v8 $m2_w $m2_l $m2_pattern $m2_roles \
        nfet_01v8_lvt $m1_w $m1_l $m1_pattern $m1_roles]
    foreach pattern $m4_rows {
        lappend rows nfet_01v8_lvt $m4_w $m4_l $pattern $m4_roles
    }

    # the ring's right side follows the widest row, so measure the rows first
    set ring_right [expr {$plate_right + 1.2}]
    foreach {device w l pattern roles} $rows {
        set ring_right [expr {max($ring_right, $row_x + [row_width $pattern $w $l] + 1.2)}]
    }
    set y [expr {$bus_y + 1.5}]
    foreach {device w l pattern roles} $rows {
        set yc [expr {$y + [row_below $w]}]
        draw_row $device $w $l $pattern $roles $yc $row_x $columns 0 $ring_right
        set y [expr {$yc + [row_above $w] + $row_gap}]
    }
} else {
    # Packed: M1 and the MIM side by side on the ring's bottom side with M2
    # over them. The X column stands right of that block, short M4 rows fill
    # the height beside it, and full-width M4 rows run above everything.
    lassign [channel_columns [lsearch -all -inline -exact -not $channel_nets X]] columns row_x
    set bottom 1.0

    # block of M1, the MIM and M2
    set m1_right [expr {$row_x + [row_width $m1_pattern $m1_w $m1_l]}]
    set m1_top [expr {$bottom + [row_height $m1_w]}]
    lassign [draw_mim [expr {$m1_right + 2.0}] $columns] plate_right bus_y
    set m2_right [expr {$row_x + [row_width $m2_pattern $m2_w $m2_l]}]
    set m2_bottom [expr {max($m1_top, $bus_y + 0.5) + $row_gap}]
    set block_top [expr {$m2_bottom + [row_height $m2_w]}]
    set block_right [expr {max($m2_right, $plate_right)}]

    set x_column [expr {$block_right + 1.5}]
    dict set columns X $x_column
    set short_x [expr {$x_column + 1.5}]
    set ring_right [expr {$short_x + [row_width [lrepeat [expr {$m4_per_row + 2}] M] $m4_w $m4_l] + 1.2}]

    # a full row starts as far from the ring as the rows end, and takes
    # every unit that fits
    set long_x 1.2
    set m4_pitch [expr {$m4_l + 0.58 + [unit_gap $m4_w]}]
    set long_units [expr {int(($ring_right - 2 * $long_x + [unit_gap $m4_w]) / $m4_pitch) - 2}]

    draw_row nfet_01v8_lvt $m1_w $m1_l $m1_pattern $m1_roles \
        [expr {$bottom + [row_below $m1_w]}] $row_x $columns 0 [expr {$m1_right + 0.6}]
    draw_row nfet_01v8 $m2_w $m2_l $m2_pattern $m2_roles \
        [expr {$m2_bottom + [row_below $m2_w]}] $row_x $columns 0 $block_right

    set y $bottom
    set placed 0
    while {$placed < $m4_units} {
        if {$y < $block_top + $row_gap} {
            lassign [list $m4_per_row $short_x $x_column] count x0 bus_left
        } else {
            lassign [list $long_units $long_x 0] count x0 bus_left
        }
        set count [expr {min($count, $m4_units - $placed)}]
        set yc [expr {$y + [row_below $m4_w]}]
        draw_row nfet_01v8_lvt $m4_w $m4_l [concat D [lrepeat $count M] D] $m4_roles \
            $yc $x0 $columns $bus_left $ring_right
        incr placed $count
        set y [expr {$yc + [row_above $m4_w] + $row_gap}]
    }

    # M1b's track ends on the X column among the short rows' tracks, so it is
    # joined on metal2 to the nearest one to leave no narrow gap between them
    set m1_track [lindex $reach(X) 0]
    set nearest [lindex $reach(X) 1]
    foreach other [lrange $reach(X) 1 end] {
        if {abs($other - $m1_track) < abs($nearest - $m1_track)} {set nearest $other}
    }
    rect m2 [expr {$x_column - 0.3}] [expr {min($m1_track, $nearest) - 0.2}] \
        [expr {$x_column + 0.3}] [expr {max($m1_track, $nearest) + 0.2}]
    set y [expr {max($y, $block_top + $row_gap)}]
}
set ring_top [expr {$y - $row_gap + 1.0}]

draw_columns $columns
guard_ring 0 0 $ring_right $ring_top

# ports on metal, in the schematic's order
dict for {net x} $columns {
    set top [tcl::mathfunc::max {*}$reach($net)]
    label_net $net m3 $x [expr {$top + 0.1}] [expr {[lsearch $ports $net] + 1}]
}
label_net VSS m1 0 [expr {$ring_top / 2.0}] 1

flatten $cell
load $cell
file mkdir build/layout
save build/layout/$cell.mag
puts "$cell: [format %.2f $ring_right] x [format %.2f $ring_top] um inside the ring centre lines"
quit -noprompt
