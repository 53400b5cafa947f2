# Gayvar resistor array: R1, R2 and the fixed part of R3 interdigitated in rows of one res_high_po_1p41 unit

# unit counts, as in cells/src/res_array.cell
set strings {R1 R2 R3}
set count(R1) 274
set count(R2) 245
set count(R3) 266
set rows 4

# chain ends, first unit then last unit
array set start  {R1 VSS R2 VSS R3 VREF}
array set finish {R1 SR1 R2 SR2 R3 RT}
set port_order {SR1 SR2 VREF RT VSS}

# geometry in um, with the outline and pad edge of the generator's W=1.41 L=10 unit
set unit_half_width 0.705
set unit_half_height 7.08
set pad_edge 7.05
set pitch_x 1.89
set pitch_y 19.0
set pad_strap {5.6 6.6}
set track_first 0.6
set track_pitch 0.7
set wire 0.4
set via1_size 0.26
set via2_size 0.3
set column_first 1.6
set column_pitch 1.0
set ring_gap 1.4
set ring_width 0.6
set pin_length 1.2

proc um {value} { return [format %.3fum $value] }

proc area {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one unit from the kit's generator
load res_array_unit
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_1p41_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {w 1.41 l 10 guard 0}]

# interleave the strings in proportion to their counts
set total 0
foreach name $strings {
    incr total $count($name)
    set placed($name) 0
}
set sequence {}
for {set p 0} {$p < $total} {incr p} {
    set best ""
    set best_lag -1.0
    foreach name $strings {
        set lag [expr {double($p + 1) * $count($name) / $total - $placed($name)}]
        if {$lag > $best_lag} {
            set best $name
            set best_lag $lag
        }
    }
    lappend sequence $best
    incr placed($best)
}

# serpentine over the rows, an edge dummy at each row end
set columns [expr {($total + $rows - 1) / $rows}]
for {set r 0} {$r < $rows} {incr r} {
    set kind($r,0) dummy
    set kind($r,[expr {$columns + 1}]) dummy
    for {set j 0} {$j < $columns} {incr j} {
        set p [expr {$r * $columns + $j}]
        set c [expr {$r % 2 == 0 ? $j + 1 : $columns - $j}]
        set kind($r,$c) [expr {$p < $total ? [lindex $sequence $p] : "dummy"}]
        set order($r,$j) $c
    }
}

# place the units
load res_array_draft
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c <= $columns + 1} {incr c} {
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        area [expr {$x - $unit_half_width}] [expr {$y - $unit_half_height}] \
            [expr {$x + $unit_half_width}] [expr {$y + $unit_half_height}]
        getcell res_array_unit
    }
}

# edge columns outside the end dummies, tracks above and below each row
proc column_x {side k} {
    global columns pitch_x column_first column_pitch
    set offset [expr {$column_first + $k * $column_pitch}]
    return [expr {$side eq "left" ? -$offset : ($columns + 1) * $pitch_x + $offset}]
}
proc track_y {r end k} {
    global pitch_y pad_edge track_first track_pitch
    set offset [expr {$pad_edge + $track_first + $k * $track_pitch}]
    return [expr {$r * $pitch_y + ($end eq "top" ? $offset : -$offset)}]
}

# metal1 stub from a unit's pad to its string's track, via1 on the track
proc stub {r c end k} {
    global pitch_x pitch_y pad_edge wire via1_size
    set x [expr {$c * $pitch_x}]
    set y [track_y $r $end $k]
    set pad [expr {$r * $pitch_y + ($end eq "top" ? $pad_edge - 0.5 : 0.5 - $pad_edge)}]
    set half [expr {$wire / 2.0}]
    rect metal1 [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$y + ($end eq "top" ? $half : -$half)}]
    square via1 $x $y $via1_size
}

proc track {y x1 x2} {
    global wire
    set half [expr {$wire / 2.0}]
    rect metal2 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# metal3 edge column between two tracks, via2 at each end
proc riser {x y1 y2} {
    global wire via2_size
    set half [expr {$wire / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    square via2 $x $y1 $via2_size
    square via2 $x $y2 $via2_size
}

# ring and pin positions
set ring_left [expr {[column_x left 2] - $ring_gap}]
set ring_right [expr {[column_x right 2] + $ring_gap}]
set ring_bottom [expr {[track_y 0 bottom 2] - $ring_gap}]
set ring_top [expr {[track_y [expr {$rows - 1}] top 2] + $ring_gap}]
set pin_left [expr {$ring_left - $ring_width / 2.0 - $pin_length}]
set pin_right [expr {$ring_right + $ring_width / 2.0 + $pin_length}]

# a chain end: a tie to the ring for VSS, otherwise a metal2 pin outside the ring
proc terminal {net side y} {
    global ring_left ring_right pin_left pin_right via1_size pin_y pin_side
    if {$net eq "VSS"} {
        set x [expr {$side eq "left" ? $ring_left : $ring_right}]
        square via1 $x $y $via1_size
        return $x
    }
    set pin_y($net) $y
    set pin_side($net) $side
    return [expr {$side eq "left" ? $pin_left : $pin_right}]
}

# series chains, each row entered at the bottom of its first unit, links alternating top and bottom
foreach name $strings {
    set k [lsearch $strings $name]
    set previous ""
    for {set r 0} {$r < $rows} {incr r} {
        set units {}
        for {set j 0} {$j < $columns} {incr j} {
            if {$kind($r,$order($r,$j)) eq $name} { lappend units $order($r,$j) }
        }
        set near [expr {$r % 2 == 0 ? "left" : "right"}]
        set far [expr {$r % 2 == 0 ? "right" : "left"}]

        # entry at the near side
        set first [lindex $units 0]
        set y [track_y $r bottom $k]
        stub $r $first bottom $k
        if {$previous eq ""} {
            track $y [expr {$first * $pitch_x}] [terminal $start($name) $near $y]
        } else {
            set x [column_x $near $k]
            track $y [expr {$first * $pitch_x}] $x
            riser $x $previous $y
        }

        # links inside the row
        set last [expr {[llength $units] - 1}]
        for {set i 0} {$i < $last} {incr i} {
            set end [expr {$i % 2 == 0 ? "top" : "bottom"}]
            set a [lindex $units $i]
            set b [lindex $units [expr {$i + 1}]]
            stub $r $a $end $k
            stub $r $b $end $k
            track [track_y $r $end $k] [expr {$a * $pitch_x}] [expr {$b * $pitch_x}]
        }

        # exit at the far side
        set end [expr {$last % 2 == 0 ? "top" : "bottom"}]
        set unit [lindex $units $last]
        set y [track_y $r $end $k]
        stub $r $unit $end $k
        if {$r == $rows - 1} {
            track $y [expr {$unit * $pitch_x}] [terminal $finish($name) $far $y]
        } else {
            track $y [expr {$unit * $pitch_x}] [column_x $far $k]
            set previous $y
        }
    }
}

# dummies strapped to the ring on metal1
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c <= $columns + 1} {incr c} {
        if {$kind($r,$c) ne "dummy"} continue
        set x [expr {$c * $pitch_x}]
        set ring [expr {$c <= $columns / 2 ? $ring_left : $ring_right}]
        foreach sign {1 -1} {
            set y1 [expr {$r * $pitch_y + $sign * [lindex $pad_strap 0]}]
            set y2 [expr {$r * $pitch_y + $sign * [lindex $pad_strap 1]}]
            rect metal1 $ring $y1 $x $y2
        }
    }
}

# p+ substrate guard ring on VSS
set half [expr {$ring_width / 2.0}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    set horizontal [expr {$y1 == $y2}]
    set xa [expr {$x1 - $half}]
    set xb [expr {$x2 + $half}]
    set ya [expr {$y1 - $half}]
    set yb [expr {$y2 + $half}]
    foreach layer {psd li metal1} { rect $layer $xa $ya $xb $yb }

    # contact strips stop 0.3 um short of the corners, as in the kit's own guard rings
    set inset [expr {$half + 0.3}]
    set cut 0.085
    if {$horizontal} {
        rect psc [expr {$xa + $inset}] [expr {$y1 - $cut}] [expr {$xb - $inset}] [expr {$y1 + $cut}]
        rect viali [expr {$xa + $inset}] [expr {$y1 - $cut}] [expr {$xb - $inset}] [expr {$y1 + $cut}]
    } else {
        rect psc [expr {$x1 - $cut}] [expr {$ya + $inset}] [expr {$x1 + $cut}] [expr {$yb - $inset}]
        rect viali [expr {$x1 - $cut}] [expr {$ya + $inset}] [expr {$x1 + $cut}] [expr {$yb - $inset}]
    }
}

# flatten into the deliverable cell and label the ports on metal
flatten res_array
load res_array
set index 1
foreach net $port_order {
    if {$net eq "VSS"} {
        set y [expr {($ring_bottom + $ring_top) / 2.0}]
        area [expr {$ring_left - $half}] [expr {$y - $half}] [expr {$ring_left + $half}] [expr {$y + $half}]
        label VSS c metal1
    } else {
        set x [expr {$pin_side($net) eq "left" ? $pin_left : $pin_right}]
        set y $pin_y($net)
        set inner [expr {$pin_side($net) eq "left" ? $x + $pin_length / 2.0 : $x - $pin_length / 2.0}]
        rect metal2 $x [expr {$y - $wire / 2.0}] $inner [expr {$y + $wire / 2.0}]
        label $net c metal2
    }
    port make $index
    incr index
}

save build/layout/res_array
quit -noprompt
