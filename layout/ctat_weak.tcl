# ctat_weak layout: M4 diode rows, M1 pair, M2 mirror and the MIM on S

# sizes from cells/src/ctat_weak.cell
set m4_w 1.5
set m4_l 20
set m4_units 256
set m4_per_row 8
set m1_w 40
set m1_l 4
set m1a_units 4
set m1b_units 1
set m2_w 8
set m2_l 16
set m2_units 1
set cap_w 50
set cap_l 50
set cap_units 1
set cap_columns 1

set cell ctat_weak
set row_gap 0.6
set ports {VSS G S SR DA DB NB}
set channel_nets {X G SR DA DB NB S}

source [file join [file dirname [info script]] ctat_common.tcl]

# placement patterns, D for a dummy
set m4_rows {}
for {set left $m4_units} {$left > 0} {incr left -$m4_per_row} {
    lappend m4_rows [concat D [lrepeat [expr {min($left, $m4_per_row)}] M] D]
}
set m4_roles {M {X X VSS}}

source [file join [file dirname [info script]] ctat_body.tcl]
