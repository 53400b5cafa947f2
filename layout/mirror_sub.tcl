# mirror_sub layout: mirror array, output cascodes with their followers and loop caps, M5 flip under MCa and MCb

# sizes from cells/src/mirror_sub.cell
set unit_w 80
set unit_l 10
set units(PA1) 8
set units(PC1) 2
set units(PB1) 2
set units(PN1) 2
set units(PA2) 8
set units(PC2) 2
set units(PB2) 2
set units(PN2) 2
set units(PO1) 3
set units(PO2) 7
set cascode_w 20
set cascode_l 1
set units(PQ1) 3
set units(PQ2) 7
set m5_w 40
set m5_l 20
set mc_w 80
set mc_l 1
set input_w 4
set input_l 4
set load_w 2
set load_l 8
set sink_w 1
set sink_l 8
set tail_w 1
set tail_l 4
set clamp_w 4
set clamp_l 4
set cap_w 16
set cap_l 16

# Every mirror unit is cut into fingers of equal W, which LVS merges again. An
# even finger count lets odd unit counts share the array's centre. A cascode
# unit stays one finger, and every follower device stays whole, in the model
# bin of its W in the device list.
set fingers 4
set cascode_fingers 1
set m5_fingers 4
set mc_fingers 4

set cell mirror_sub
set row_gap 0.6
set ports {VDD VSS DA1 DB1 NB1 S1 DA2 DB2 NB2 S2 VREF BN}
set channel_nets {DA1 DB1 NB1 S1 DA2 DB2 NB2 S2 VREF P1 P2}

source [file join [file dirname [info script]] ctat_common.tcl]

# roles: drain gate source
set array_roles {
    PA1 {DA1 DA1 VDD} PC1 {S1 DA1 VDD} PO1 {P1 DA1 VDD}
    PB1 {DB1 DB1 VDD} PN1 {NB1 DB1 VDD}
    PA2 {DA2 DA2 VDD} PC2 {S2 DA2 VDD} PO2 {P2 DA2 VDD}
    PB2 {DB2 DB2 VDD} PN2 {NB2 DB2 VDD}
}
set m5_roles {M5a {ZA F VSS} M5b {ZB F VSS}}
set mc_roles {MCa {F VREF ZA} MCb {VREF VREF ZB}}

# Role nets are column keys. A block's own column of a net that also has one
# elsewhere is keyed BLOCK:NET. draw_row calls a pfet row's bus VDD, and in a
# cascode's well that bus is the well's own net, P1 or P2.
proc cascode_roles {k drain} {
    return [list PQ$k [list pq$k:$drain pq$k:VC$k VDD] PZ$k [list pq$k:X$k pq$k:DA$k VDD]]
}

proc follower_roles {k} {
    return [list \
        MT [list T$k f:BN VSS] \
        MD [list U$k f:DA$k T$k] MF [list W$k f:P$k T$k] \
        MX [list X$k X$k VSS] MY [list VC$k X$k VSS] \
        PU [list U$k U$k VDD] PW [list W$k W$k VDD] \
        PV [list VC$k U$k VDD] PX [list X$k W$k VDD]]
}

# names in proportion to their counts, each spread evenly along the sequence
proc interleave {counts} {
    set total 0
    dict for {name count} $counts {
        incr total $count
        set placed($name) 0
    }
    set sequence {}
    for {set p 0} {$p < $total} {incr p} {
        set best ""
        set best_lag -1.0
        dict for {name count} $counts {
            if {$count == 0} continue
            set lag [expr {double($p + 1) * $count / $total - $placed($name)}]
            if {$lag > $best_lag} {
                set best $name
                set best_lag $lag
            }
        }
        lappend sequence $best
        incr placed($best)
    }
    return $sequence
}

# finger counts and the array's shape, as near square as the pitches allow
set finger_w [expr {double($unit_w) / $fingers}]
set pitch_x [expr {$unit_l + 0.58 + [unit_gap $finger_w]}]
set pitch_y [expr {[row_below $finger_w] + [row_above $finger_w] + $row_gap}]
set half_counts [dict create]
set array_total 0
foreach name [dict keys $array_roles] {
    set count [expr {$units($name) * $fingers}]
    if {$count % 2} {error "$name has an odd finger count, which no point-symmetric array holds"}
    dict set half_counts $name [expr {$count / 2}]
    incr array_total $count
}
set array_rows [expr {max(1, round(sqrt($array_total * $pitch_x / $pitch_y)))}]
set array_columns [expr {($array_total + $array_rows - 1) / $array_rows}]
set places [expr {$array_rows * $array_columns}]
dict set half_counts D [expr {($places - $array_total) / 2}]

# The first half of the places, taken row by row in a serpentine, gets the
# interleaved sequence, and each place's point reflection through the array's
# centre gets the same device. Every device then has its centroid on the
# centre. Places left over are dummies, one of them on the centre itself when
# the count of places is odd.
set half [interleave $half_counts]
for {set p 0} {$p < [llength $half]} {incr p} {
    set r [expr {$p / $array_columns}]
    set j [expr {$p % $array_columns}]
    set c [expr {$r % 2 ? $array_columns - 1 - $j : $j}]
    set name [lindex $half $p]
    set slot($r,$c) $name
    set slot([expr {$array_rows - 1 - $r}],[expr {$array_columns - 1 - $c}]) $name
}
if {$places % 2} {
    set slot([expr {$array_rows / 2}],[expr {$array_columns / 2}]) D
}

# check the placement: every place filled, each device's count and centroid
foreach name [dict keys $half_counts] {
    set found($name) 0
    set sum_r($name) 0
    set sum_c($name) 0
}
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_columns} {incr c} {
        if {![info exists slot($r,$c)]} {error "place $r,$c of the array is empty"}
        set name $slot($r,$c)
        incr found($name)
        incr sum_r($name) $r
        incr sum_c($name) $c
    }
}
foreach name [dict keys $array_roles] {
    if {$found($name) != $units($name) * $fingers} {
        error "$name has $found($name) fingers in the array"
    }
    if {2 * $sum_r($name) != $found($name) * ($array_rows - 1) ||
        2 * $sum_c($name) != $found($name) * ($array_columns - 1)} {
        error "$name is off the array's centre"
    }
}

# array rows, dummies at both ends
set array_patterns {}
for {set r 0} {$r < $array_rows} {incr r} {
    set pattern D
    for {set c 0} {$c < $array_columns} {incr c} {
        lappend pattern $slot($r,$c)
    }
    lappend array_patterns [lappend pattern D]
    puts "array row $r: $pattern"
}
set array_width [row_width [lindex $array_patterns 0] $finger_w $unit_l]

# other rows: device, finger W and L, pattern
set cascode_fw [expr {double($cascode_w) / $cascode_fingers}]
foreach k {1 2} {
    set pq_row($k) [list pfet_01v8_lvt $cascode_fw $cascode_l \
        [concat D [lrepeat [expr {$units(PQ$k) * $cascode_fingers}] PQ$k] D]]
    set pz_row($k) [list pfet_01v8_lvt $clamp_w $clamp_l PZ$k]
}
set m5_fw [expr {double($m5_w) / $m5_fingers}]
set m5_row [list nfet_01v8 $m5_fw $m5_l [pair_pattern M5a M5b $m5_fingers]]
set mc_fw [expr {double($mc_w) / $mc_fingers}]
set mc_row [list nfet_01v8_lvt $mc_fw $mc_l [pair_pattern MCa MCb $mc_fingers]]

# metal2 tracks that draw_row gives a row, and whether its W has room for them
proc row_tracks {pattern roles bus} {
    set tracks {}
    set gates {}
    foreach letter $pattern {
        if {$letter eq "D"} continue
        lassign [dict get $roles $letter] drain gate source
        foreach net [list $drain $source] {
            if {$net ne $bus && $net ni $tracks} {lappend tracks $net}
        }
        if {$gate ni $gates} {lappend gates $gate}
    }
    if {[llength $gates] > 1} {
        foreach net $gates {
            if {$net ni $tracks} {lappend tracks $net}
        }
    }
    return [llength $tracks]
}

proc tracks_fit {w count} {
    return [expr {$count < 2 || ($w - 0.6) / ($count - 1) >= 0.54}]
}

# A follower group's pairs share one row between dummies where W leaves room
# for its tracks, else each pair takes a row, else each device.
proc group_rows {device w l pairs} {
    set bus [expr {[string match pfet* $device] ? "VDD" : "VSS"}]
    set roles [follower_roles 1]
    set whole [concat D {*}$pairs D]
    if {[tracks_fit $w [row_tracks $whole $roles $bus]]} {
        return [list [list $device $w $l $whole]]
    }
    set rows {}
    foreach pair $pairs {
        set pattern [concat D $pair D]
        if {[tracks_fit $w [row_tracks $pattern $roles $bus]]} {
            lappend rows [list $device $w $l $pattern]
        } else {
            foreach name $pair {
                lappend rows [list $device $w $l [list D $name D]]
            }
        }
    }
    return $rows
}

# follower rows from the bottom up, the tail alone and without dummies
set follower_nmos [list [list nfet_01v8 $tail_w $tail_l {MT}] \
    {*}[group_rows nfet_01v8 $sink_w $sink_l {{MX MY}}] \
    {*}[group_rows nfet_01v8_lvt $input_w $input_l {{MD MF}}]]
set follower_pmos [group_rows pfet_01v8_lvt $load_w $load_l {{PV PU} {PW PX}}]
foreach row [concat $follower_nmos $follower_pmos] {
    puts "follower row: [lindex $row 3], W=[lindex $row 1] L=[lindex $row 2]"
}

proc rows_width {rows} {
    set width 0
    foreach row $rows {
        lassign $row device w l pattern
        set width [expr {max($width, [row_width $pattern $w $l])}]
    }
    return $width
}

proc rows_height {rows} {
    global row_gap
    set height [expr {-$row_gap}]
    foreach row $rows {
        lassign $row device w l pattern
        set height [expr {$height + [row_below $w] + [row_above $w] + $row_gap}]
    }
    return $height
}

# rows stacked from y up with one set of roles, returning the last row's top
proc stack_rows {rows roles y x0 columns bus_left bus_right} {
    global row_gap
    foreach row $rows {
        lassign $row device w l pattern
        set yc [expr {$y + [row_below $w]}]
        draw_row $device $w $l $pattern $roles $yc $x0 $columns $bus_left $bus_right
        set y [expr {$yc + [row_above $w] + $row_gap}]
    }
    return [expr {$y - $row_gap}]
}

# One p-tap ring holds M5 and, above it, MCa and MCb, the two cascode wells,
# the followers' NMOS rows and their load well. The array's n-well stands
# over that ring. Rows stand 1.5 um inside a ring's centre line at the
# bottom and left, 1.0 and 1.2 um at the top and right. An n-well's ring keeps
# 3.0 um from a p-tap line and from another well's ring, which leaves 2.4 and
# 1.8 um between the wells' edges and the taps or the other well.
lassign [channel_columns $channel_nets] columns row_x

# F, ZA and ZB join M5 to MCa and MCb, which start at the channel, so their
# columns stand over those rows' first fingers and leave the channel narrow.
set x [expr {$row_x + 1.5}]
foreach net {F ZA ZB} {
    dict set columns $net $x
    set x [expr {$x + 1.5}]
}

set m5_top [expr {1.5 + [rows_height [list $m5_row]]}]
set row2_y [expr {$m5_top + $row_gap}]
set mc_right [expr {$row_x + [rows_width [list $mc_row]]}]

# Cascode wells, each with its drain and gate columns left of the cascode and
# the clamp PZ right of it with two columns of its own
set pq_bottom [expr {$m5_top + 1.0}]
set pq_height [expr {max([rows_height [list $pq_row(1)]], [rows_height [list $pz_row(1)]])}]
set pq_top [expr {$pq_bottom + 1.5 + $pq_height + 1.0}]
set left [expr {$mc_right + 0.6 + 3.0}]
foreach k {1 2} drain {F VREF} {
    set pq_left($k) $left
    dict set columns pq$k:$drain [expr {$left + 1.5}]
    dict set columns pq$k:VC$k [expr {$left + 3.0}]
    set pq_x($k) [expr {$left + 4.5}]
    set pz_x($k) [expr {$pq_x($k) + [rows_width [list $pq_row($k)]] + 1.5}]
    set x [expr {$pz_x($k) + [rows_width [list $pz_row($k)]] + 1.5}]
    dict set columns pq$k:DA$k $x
    dict set columns pq$k:X$k [expr {$x + 1.5}]
    set pq_right($k) [expr {$x + 3.0}]
    set left [expr {$pq_right($k) + 3.0}]
}

# The followers share one channel, with the NMOS rows of amplifier 1 left of
# it and of 2 right of it, and their loads in the same order in a well above.
# The columns that only the NMOS rows use come first, so the loads of
# amplifier 1 can stand over them.
set nmos_width [rows_width $follower_nmos]
set load_width [rows_width $follower_pmos]
set nmos_only {T1 T2 f:BN f:DA1 f:DA2 f:P1 f:P2}
set shared {VC1 U1 W1 X1 VC2 U2 W2 X2}
set x [expr {$left + max(1.5 + $nmos_width + 1.5 + [llength $nmos_only] * 1.5, 3.0 + $load_width)}]
set amp1_x [expr {$x - [llength $nmos_only] * 1.5 - 1.5 - $nmos_width}]
set load1_x [expr {$x - 1.5 - $load_width}]
set follower_left [expr {min($amp1_x, $load1_x) - 1.5}]
set x [expr {$x - [llength $nmos_only] * 1.5}]
foreach net [concat $nmos_only $shared] {
    dict set columns $net $x
    set x [expr {$x + 1.5}]
}
set amp2_x $x
set load2_x $x

set follower_top [expr {$row2_y + [rows_height $follower_nmos]}]
set load_bottom [expr {$follower_top + 1.2}]
set load_top [expr {$load_bottom + 1.5 + [rows_height $follower_pmos] + 1.0}]
set load_right [expr {$load2_x + $load_width + 1.2}]

set mc_top [expr {$row2_y + [rows_height [list $mc_row]]}]
set nmos_top [expr {max($pq_top + 3.0, $load_top + 3.0, $mc_top + 1.0)}]
set nmos_right [expr {max($row_x + [rows_width [list $m5_row]] + 1.2, $amp2_x + $nmos_width + 1.2,
    $load_right + 3.0)}]
set pmos_bottom [expr {$nmos_top + 3.0}]
set pmos_right [expr {$row_x + $array_width + 1.2}]

cellname rename (UNNAMED) ${cell}_draft
load ${cell}_draft

# NMOS ring
stack_rows [list $m5_row] $m5_roles 1.5 $row_x $columns 0 $nmos_right
stack_rows [list $mc_row] $mc_roles $row2_y $row_x $columns 0 [expr {$mc_right + 0.6}]
foreach k {1 2} x0 [list $amp1_x $amp2_x] {
    stack_rows $follower_nmos [follower_roles $k] $row2_y $x0 $columns $follower_left $nmos_right
}
guard_ring 0 0 $nmos_right $nmos_top

# cascode wells and the load well, each with an n-tap ring on its own net
set y [expr {$pq_bottom + 1.5}]
foreach k {1 2} drain {F VREF} {
    set roles [cascode_roles $k $drain]
    stack_rows [list $pq_row($k)] $roles $y $pq_x($k) $columns $pq_left($k) $pq_right($k)
    stack_rows [list $pz_row($k)] $roles $y $pz_x($k) $columns $pq_left($k) $pq_right($k)
}
foreach k {1 2} x0 [list $load1_x $load2_x] {
    stack_rows $follower_pmos [follower_roles $k] [expr {$load_bottom + 1.5}] $x0 $columns \
        $follower_left $load_right
}
set wells [list $pq_left(1) $pq_bottom $pq_right(1) $pq_top $pq_left(2) $pq_bottom $pq_right(2) $pq_top \
    $follower_left $load_bottom $load_right $load_top]
foreach {x1 y1 x2 y2} $wells {
    guard_ring $x1 $y1 $x2 $y2 n
    rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}

# array in one n-well with an n-tap ring on VDD
set y [expr {$pmos_bottom + 1.5}]
foreach pattern $array_patterns {
    set y [stack_rows [list [list pfet_01v8_lvt $finger_w $unit_l $pattern]] $array_roles $y \
        $row_x $columns 0 $pmos_right]
    set y [expr {$y + $row_gap}]
}
set pmos_top [expr {$y - $row_gap + 1.0}]
guard_ring 0 $pmos_bottom $pmos_right $pmos_top n
rect nwell -0.6 [expr {$pmos_bottom - 0.6}] [expr {$pmos_right + 0.6}] [expr {$pmos_top + 0.6}]

# the load well's ring up to the array's on metal3, over the p-tap ring
via_stack $follower_left $load_top 1 3
via_stack $follower_left $pmos_bottom 1 3
rect m3 [expr {$follower_left - 0.3}] [expr {$load_top - 0.3}] [expr {$follower_left + 0.3}] [expr {$pmos_bottom + 0.3}]

# Joins between columns, and from a column to a ring's side at x, run on
# metal4, each at a height of its own.
proc link {from to y} {
    global columns
    set x1 [dict get $columns $from]
    set x2 [expr {[dict exists $columns $to] ? [dict get $columns $to] : $to}]
    rect m4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
    via_stack $x1 $y 3 4
    column_reach $from $y
    if {[dict exists $columns $to]} {
        via_stack $x2 $y 3 4
        column_reach $to $y
    } else {
        # a bare via stack leaves too little metal3 between its cuts
        via_stack $x2 $y 1 4
        rect m3 [expr {$x2 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    }
}

# The followers' NMOS-only columns end at the NMOS rows, so their joins take
# the lowest heights.
set y [expr {$pq_bottom + 1.0}]
foreach {from to} [list \
    f:DA1 pq1:DA1 f:DA2 pq2:DA2 f:P1 $pq_right(1) f:P2 $pq_right(2) \
    pq1:VC1 VC1 pq1:X1 X1 pq2:VC2 VC2 pq2:X2 X2 \
    F pq1:F DA1 pq1:DA1 P1 $pq_left(1) VREF pq2:VREF DA2 pq2:DA2 P2 $pq_left(2)] {
    link $from $to $y
    set y [expr {$y + 1.5}]
}
if {$y - 1.5 > $pq_top - 1.0} {error "the joins run above the cascode wells"}

# CC1 and CC2 stand over the array's bottom rows, which have no metal3 or
# metal4 right of the channel, each beside its own VC column. CC1 is
# mirrored, so both bottom-plate via3 strips face away from the columns and
# the top-plate straps cannot reach them. The MIM keeps 2 um from its
# column, since a bottom plate needs 1.2 um to other metal3 (capm.2b).
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l nx 1 ny 1]
set cap_y [expr {$nmos_top + 1.0 + $cap_l / 2.0}]
foreach k {1 2} side {-1 1} {
    set column [dict get $columns VC$k]
    set cap_x [expr {$column + $side * (2.0 + $cap_w / 2.0)}]

    # The generator centres its cell on the outline, which holds the bottom
    # plate's via3 strip, so the MIM sits 0.73 um off the cell's origin.
    box values 0 0 0 0
    set flip [expr {$side < 0 ? "h" : ""}]
    getcell $cap {*}$flip child -0.73um 0 parent [snapped $cap_x]um [snapped $cap_y]um

    # bottom plate, 0.2 um past the MIM and 1.66 um on the strip's side, down
    # to the p-tap ring's top side
    set near [expr {$cap_x - $side * ($cap_w / 2.0 + 0.2)}]
    set far [expr {$cap_x + $side * ($cap_w / 2.0 + 1.66)}]
    set plate_left [expr {min($near, $far)}]
    set plate_right [expr {max($near, $far)}]
    if {$plate_left < $follower_left + 1.5 || $plate_right > $pmos_right - 1.5} {
        error "CC$k does not fit over the array beside its column"
    }
    rect m3 $plate_left [expr {$nmos_top - 0.3}] $plate_right [expr {$cap_y + $cap_l / 2.0 + 0.2}]
    for {set x [expr {$plate_left + 1.0}]} {$x < $plate_right - 1.0} {set x [expr {$x + 2.0}]} {
        via_stack $x $nmos_top 1 3
    }

    # top plate across to the column
    rect m4 [expr {min($cap_x, $column) - 0.3}] [expr {$cap_y - 1.0}] \
        [expr {max($cap_x, $column) + 0.3}] [expr {$cap_y + 1.0}]
    via_stack $column $cap_y 3 4
    column_reach VC$k $cap_y
}

draw_columns $columns

# ports on metal in the schematic's order, and every inner net by name
set named {}
dict for {key x} $columns {
    set net [lindex [split $key :] end]
    if {[lsearch $named $net] >= 0} continue
    lappend named $net
    set top [tcl::mathfunc::max {*}$reach($key)]
    label_net $net m3 $x [expr {$top + 0.1}] [expr {[lsearch $ports $net] + 1}]
}
label_net VDD m1 0 [expr {($pmos_bottom + $pmos_top) / 2.0}] 1
label_net VSS m1 0 [expr {$nmos_top / 2.0}] 2

flatten $cell
load $cell
file mkdir build/layout
save build/layout/$cell.mag
puts "$cell: array of $array_rows rows by $array_columns fingers,\
    [format %.2f [expr {max($nmos_right, $pmos_right)}]] x [format %.2f $pmos_top] um inside the ring centre lines"
quit -noprompt
