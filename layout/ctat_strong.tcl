# ctat_strong layout: M4 diode stack, M1 pair, M2 mirror and the MIM on S

# sizes from cells/src/ctat_strong.cell
set m4_w 1.5
set m4_l 20
set m4a_units 3
set m4b_units 3
set m4_per_row 3
set m1_w 40
set m1_l 4
set m1a_units 4
set m1b_units 1
set m2_w 8
set m2_l 16
set m2_units 1
set cap_w 50
set cap_l 50
set cap_units 2
set cap_columns 2

set cell ctat_strong
set row_gap 0.6
set ports {VSS G S SR DA DB NB}
set channel_nets {X Y G SR DA DB NB S}

source [file join [file dirname [info script]] ctat_common.tcl]

# placement patterns, D for a dummy. M4a (A) stands on M4b (B) at Y, and
# the two are interleaved before the units are cut into rows.
if {$m4a_units != $m4b_units} {error "M4a and M4b need equal unit counts"}
set m4_units {}
for {set i 0} {$i < $m4a_units} {incr i} {
    lappend m4_units {*}[expr {$i % 2 ? {B A} : {A B}}]
}
set m4_rows {}
for {set first 0} {$first < [llength $m4_units]} {incr first $m4_per_row} {
    lappend m4_rows [concat D [lrange $m4_units $first [expr {$first + $m4_per_row - 1}]] D]
}
set m4_roles {A {X X Y} B {Y X VSS}}

source [file join [file dirname [info script]] ctat_body.tcl]
