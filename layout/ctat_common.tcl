# Procs shared by the drawn transistor cells, lengths in um

proc snapped {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc centered_box {x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    box values [snapped [expr {$x - $hw}]]um [snapped [expr {$y - $hh}]]um \
        [snapped [expr {$x + $hw}]]um [snapped [expr {$y + $hh}]]um
}

# via stack between two metals, m1 to m4
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {centered_box $x $y 0.26 0.26; sky130::via1_draw}
            2 {centered_box $x $y 0.28 0.28; sky130::via2_draw}
            3 {centered_box $x $y 0.32 0.32; sky130::via3_draw}
        }
    }
}

# p+ substrate tap (kind p) or n+ well tap (kind n) along a line, with li,
# mcon and a metal1 strap
proc tap_line {x1 y1 x2 y2 {strap 0.5} {kind p}} {
    set h [expr {$x2 - $x1 > $y2 - $y1}]
    set c [expr {$h ? ($y1 + $y2) / 2.0 : ($x1 + $x2) / 2.0}]
    foreach {layer half inset} [list ${kind}sd 0.205 0 ${kind}sc 0.085 0.5 li 0.085 0 mcon 0.085 0.5 m1 $strap 0] {
        # bare layers run past the end points so that ring corners are square
        if {$inset == 0} {set inset -$half}
        if {$h} {
            rect $layer [expr {$x1 + $inset}] [expr {$c - $half}] [expr {$x2 - $inset}] [expr {$c + $half}]
        } else {
            rect $layer [expr {$c - $half}] [expr {$y1 + $inset}] [expr {$c + $half}] [expr {$y2 - $inset}]
        }
    }
}

proc guard_ring {x1 y1 x2 y2 {kind p}} {
    tap_line $x1 $y1 $x2 $y1 0.5 $kind
    tap_line $x1 $y2 $x2 $y2 0.5 $kind
    tap_line $x1 $y1 $x1 $y2 0.5 $kind
    tap_line $x2 $y1 $x2 $y2 0.5 $kind
}

# One generator cell per unit kind, placed by its gate centre. An active unit
# has its poly contact on top and a dummy on the bottom, so the gate bus of a
# row runs over the dummies and the VSS bus under the active units.
proc unit_cell {device w l active} {
    set top [expr {$active ? 1 : 0}]
    return [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}] \
        viasrc 100 viadrn 100 viagate 100]
}

# The generator centres a unit cell on its poly. The poly contact reaches
# 0.44 um past the diffusion (0.485 um on a pfet) and bare poly 0.13 um, so
# the gate centre sits 0.155 um (0.18 um) off the cell's origin, away from
# the contact.
proc gate_offset {device} {
    return [expr {[string match pfet* $device] ? 0.18 : 0.155}]
}

proc place_unit {cell x y active {shift 0.155}} {
    set offset [expr {$active ? -$shift : $shift}]
    box values 0 0 0 0
    getcell $cell child 0 [snapped $offset]um parent [snapped $x]um [snapped $y]um
}

# Channel columns: metal3 verticals, one a net, each as long as its connections
proc column_reach {net y} {
    global reach
    lappend reach($net) $y
}

proc draw_columns {columns} {
    global reach
    dict for {net x} $columns {
        if {![info exists reach($net)]} {
            error "net $net has no connection in the channel"
        }
        set low [tcl::mathfunc::min {*}$reach($net)]
        set high [tcl::mathfunc::max {*}$reach($net)]
        rect m3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    }
}

# Units of a row stand 0.6 um apart. A row taller than 12 um also gets a tap
# column in every gap, since LU.2 wants a p-tap within 15 um of all n-diffusion.
proc unit_gap {w} {
    return [expr {$w > 12 ? 1.4 : 0.6}]
}

proc row_width {pattern w l} {
    set gap [unit_gap $w]
    return [expr {[llength $pattern] * ($l + 0.58 + $gap) - $gap}]
}

# Row of nf=1 units, gate centres at height yc. Pattern letters name units in
# roles (drain gate source); D is a dummy with every terminal on the bus, the
# body net (VSS under an nfet row, VDD under a pfet row in its n-well).
# Returns the right end of the row.
proc draw_row {device w l pattern roles yc x0 columns bus_left bus_right} {
    if {[string match pfet* $device]} {
        lassign {VDD n} bus tap
    } else {
        lassign {VSS p} bus tap
    }
    set shift [gate_offset $device]
    set gap [unit_gap $w]
    set pitch [expr {$l + 0.58 + $gap}]
    set active [unit_cell $device $w $l 1]
    set dummy [unit_cell $device $w $l 0]
    set gate_y [expr {$yc + $w / 2.0 + 0.275}]
    set bottom_y [expr {$yc - $w / 2.0 - 0.275}]
    set tap_y [expr {$bottom_y - 0.65}]

    # units and the net of each source and drain stripe
    set stripes {}
    set gates {}
    set straps {}
    set index 0
    foreach letter $pattern {
        set x [expr {$x0 + 0.29 + $l / 2.0 + $index * $pitch}]
        if {$letter eq "D"} {
            place_unit $dummy $x $yc 0 $shift
            lassign [list $bus $bus $bus] drain gate source
        } else {
            place_unit $active $x $yc 1 $shift
            lassign [dict get $roles $letter] drain gate source
            lappend gates $gate
            lappend straps $x $gate
        }
        lappend stripes [expr {$x - $l / 2.0 - 0.145}] $drain [expr {$x + $l / 2.0 + 0.145}] $source
        incr index
    }
    set right [expr {$x0 + $index * $pitch - $gap}]
    if {$gap > 1} {
        for {set i 1} {$i < $index} {incr i} {
            set x [expr {$x0 + $i * $pitch - $gap / 2.0}]
            rect ${tap}sd [expr {$x - 0.205}] $tap_y [expr {$x + 0.205}] [expr {$yc + $w / 2.0}]
            rect li [expr {$x - 0.085}] $tap_y [expr {$x + 0.085}] [expr {$yc + $w / 2.0}]
            rect ${tap}sc [expr {$x - 0.085}] [expr {$tap_y + 0.5}] [expr {$x + 0.085}] [expr {$yc + $w / 2.0 - 0.2}]
        }
    }
    set gate_nets [lsort -unique $gates]
    if {[llength $gate_nets] == 0} {
        error "a row needs an active unit"
    }

    # one metal2 track a drain or source net, spread over the diffusion, and
    # one a gate net where the row has more than one
    set tracks {}
    foreach {x net} $stripes {
        if {$net ne $bus && [lsearch $tracks $net] < 0} {lappend tracks $net}
    }
    if {[llength $gate_nets] > 1} {
        foreach {x net} $straps {
            if {[lsearch $tracks $net] < 0} {lappend tracks $net}
        }
    }
    set count [llength $tracks]
    set span [expr {$w - 0.6}]
    if {$count > 1 && $span / ($count - 1) < 0.54} {
        error "W=$w leaves no room for $count tracks"
    }
    set track_y [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$count == 1 ? $yc : $yc + $span / 2.0 - $i * $span / ($count - 1)}]
        dict set track_y [lindex $tracks $i] $y
    }

    # stripes down to the bus or up to their track
    set track_start [dict create]
    set track_end [dict create]
    foreach {x net} $stripes {
        if {$net eq $bus} {
            rect m1 [expr {$x - 0.115}] $bottom_y [expr {$x + 0.115}] [expr {$yc - $w / 2.0 + 0.1}]
        } else {
            via_stack $x [dict get $track_y $net] 1 2
            if {![dict exists $track_start $net]} {dict set track_start $net $x}
            dict set track_end $net $x
        }
    }

    # several gate nets: a metal1 strap over each channel from its poly
    # contact down to the gate's track
    if {[llength $gate_nets] > 1} {
        if {$l < 1.0} {error "L=$l leaves no room for a gate strap"}
        foreach {x net} $straps {
            set y [dict get $track_y $net]
            rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] $gate_y
            via_stack $x $y 1 2
            if {![dict exists $track_start $net] || [dict get $track_start $net] > $x} {
                dict set track_start $net $x
            }
            if {![dict exists $track_end $net] || [dict get $track_end $net] < $x} {
                dict set track_end $net $x
            }
        }
    }

    # a track runs from its column, on either side of the row or inside it,
    # over every stripe of its net
    dict for {net y} $track_y {
        set column [dict get $columns $net]
        set low [expr {min($column - 0.3, [dict get $track_start $net] - 0.2)}]
        set high [expr {max($column + 0.3, [dict get $track_end $net] + 0.2)}]
        rect m2 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
        via_stack $column $y 2 3
        column_reach $net $y
    }

    # one gate net: a bus over the poly contacts
    if {[llength $gate_nets] == 1} {
        set gate [lindex $gate_nets 0]
        set column [dict get $columns $gate]
        set low [expr {min($column - 0.3, $x0 + 0.29)}]
        set high [expr {max($column + 0.3, $right - 0.29)}]
        rect m1 $low [expr {$gate_y - 0.115}] $high [expr {$gate_y + 0.35}]
        via_stack $column [expr {$gate_y + 0.1}] 1 3
        column_reach $gate [expr {$gate_y + 0.1}]
    }

    # bus and tap under the row
    rect m1 $bus_left [expr {$tap_y - 0.25}] $bus_right [expr {$bottom_y + 0.115}]
    tap_line $bus_left $tap_y $bus_right $tap_y 0.25 $tap
    return $right
}

# Extent of a row below and above its gate centre line
proc row_below {w} {return [expr {$w / 2.0 + 1.175}]}
proc row_above {w} {return [expr {$w / 2.0 + 0.625}]}

proc label_net {name layer x y port} {
    centered_box $x $y 0.3 0.3
    label $name c $layer
    if {$port > 0} {
        port make $port
        port use [expr {$name eq "VSS" ? "ground" : $name eq "VDD" ? "power" : "signal"}]
        port class inout
    }
}

# two devices interdigitated in mirrored pairs, a dummy at each end
proc pair_pattern {first second count} {
    set pattern D
    for {set i 0} {$i < $count} {incr i} {
        lappend pattern {*}[expr {$i % 2 ? [list $second $first] : [list $first $second]}]
    }
    lappend pattern D
    return $pattern
}

# metal3 channel columns at the cell's left, one a net; returns them and the rows' left end
proc channel_columns {nets} {
    set columns [dict create]
    set x 1.5
    foreach net $nets {
        dict set columns $net $x
        set x [expr {$x + 1.5}]
    }
    return [list $columns $x]
}
