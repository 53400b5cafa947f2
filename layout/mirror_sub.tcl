# mirror_sub layout: pfet_01v8_lvt mirror array in common centroid, output cascodes, M5 flip and M2c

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
set cascode_w 80
set cascode_l 2
set units(PQ1) 3
set units(PQ2) 7
set pk_w 1
set pk_l 20
set m2c_w 8
set m2c_l 16
set m5_w 40
set m5_l 20

# Every unit is cut into fingers of equal W, which LVS merges again. An even
# finger count lets odd unit counts share the array's centre.
set fingers 4
set m5_fingers 4

set cell mirror_sub
set row_gap 0.6
set ports {VDD VSS DA1 DB1 NB1 S1 DA2 DB2 NB2 S2 VREF}
set channel_nets {DA1 DB1 NB1 S1 DA2 DB2 NB2 S2 VREF F VC P1 P2}

source [file join [file dirname [info script]] ctat_common.tcl]

# roles: drain gate source
set array_roles {
    PA1 {DA1 DA1 VDD} PC1 {S1 DA1 VDD} PO1 {P1 DA1 VDD}
    PB1 {DB1 DB1 VDD} PN1 {NB1 DB1 VDD}
    PA2 {DA2 DA2 VDD} PC2 {S2 DA2 VDD} PO2 {P2 DA2 VDD}
    PB2 {DB2 DB2 VDD} PN2 {NB2 DB2 VDD}
}
set cascode_roles {PQ1 {F VC P1} PQ2 {VREF VC P2}}
set pk_roles {PK {VC VC VDD}}
set m5_roles {M5a {F F VSS} M5b {VREF F VSS}}
set m2c_roles {M2c {VC NB1 VSS}}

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

# cascodes interleaved and mirrored, in rows no wider than the array
set cascode_fw [expr {double($cascode_w) / $fingers}]
set cascode_half [interleave [dict create \
    PQ1 [expr {$units(PQ1) * $fingers / 2}] PQ2 [expr {$units(PQ2) * $fingers / 2}]]]
set cascode_units [concat $cascode_half [lreverse $cascode_half]]
set cascode_pitch [expr {$cascode_l + 0.58 + [unit_gap $cascode_fw]}]
set per_row [expr {max(1, int(($array_width + [unit_gap $cascode_fw]) / $cascode_pitch) - 2)}]
set cascode_patterns {}
for {set first 0} {$first < [llength $cascode_units]} {incr first $per_row} {
    lappend cascode_patterns [concat D [lrange $cascode_units $first [expr {$first + $per_row - 1}]] D]
}

# M5a and M5b alternate in mirrored pairs of fingers
set m5_fw [expr {double($m5_w) / $m5_fingers}]
set m5_pattern [pair_pattern M5a M5b $m5_fingers]

cellname rename (UNNAMED) ${cell}_draft
load ${cell}_draft

# channel columns and the left end of every row
lassign [channel_columns $channel_nets] columns row_x

# NMOS rows in a p-tap ring on VSS, bottom to top
set nmos_rows [list \
    nfet_01v8 $m2c_w $m2c_l {D M2c D} $m2c_roles \
    nfet_01v8 $m5_fw $m5_l $m5_pattern $m5_roles]

# pfet rows in one n-well with an n-tap ring on VDD, bottom to top
set pmos_rows [list pfet_01v8_lvt $pk_w $pk_l {D PK D} $pk_roles]
foreach pattern $cascode_patterns {
    lappend pmos_rows pfet_01v8_lvt $cascode_fw $cascode_l $pattern $cascode_roles
}
foreach pattern $array_patterns {
    lappend pmos_rows pfet_01v8_lvt $finger_w $unit_l $pattern $array_roles
}

# each ring's right side follows its widest row
proc ring_width {rows} {
    global row_x
    set right 0
    foreach {device w l pattern roles} $rows {
        set right [expr {max($right, $row_x + [row_width $pattern $w $l] + 1.2)}]
    }
    return $right
}

proc draw_rows {rows bottom right} {
    global row_x columns row_gap
    set y [expr {$bottom + 1.5}]
    foreach {device w l pattern roles} $rows {
        set yc [expr {$y + [row_below $w]}]
        draw_row $device $w $l $pattern $roles $yc $row_x $columns 0 $right
        set y [expr {$yc + [row_above $w] + $row_gap}]
    }
    return [expr {$y - $row_gap + 1.0}]
}

set nmos_right [ring_width $nmos_rows]
set nmos_top [draw_rows $nmos_rows 0 $nmos_right]
guard_ring 0 0 $nmos_right $nmos_top

# The n-well keeps 2.4 um from the p-tap ring and encloses its own ring's
# taps by 0.4 um.
set pmos_bottom [expr {$nmos_top + 3.0}]
set pmos_right [ring_width $pmos_rows]
set pmos_top [draw_rows $pmos_rows $pmos_bottom $pmos_right]
guard_ring 0 $pmos_bottom $pmos_right $pmos_top n
rect nwell -0.6 [expr {$pmos_bottom - 0.6}] [expr {$pmos_right + 0.6}] [expr {$pmos_top + 0.6}]

draw_columns $columns

# ports on metal, in the schematic's order
foreach net $channel_nets {
    set top [tcl::mathfunc::max {*}$reach($net)]
    label_net $net m3 [dict get $columns $net] [expr {$top + 0.1}] \
        [expr {[lsearch $ports $net] + 1}]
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
