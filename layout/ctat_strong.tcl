# ctat_strong layout: M4 diode, M1 pair, M2 mirror and the MIM on S

# sizes from cells/src/ctat_strong.cell
set m4_w 1.5
set m4_l 20
set m4_units 1
set m1_w 40
set m1_l 4
set m1a_units 4
set m1b_units 1
set m2_w 8
set m2_l 16
set m2_units 4
set cap_w 50
set cap_l 50
set cap_units 2
set cap_columns 2

set cell ctat_strong
set floorplan stacked
set row_gap 0.6
set ports {VSS G S SR DA DB NB}
set channel_nets {X G SR DA DB NB S}

source [file join [file dirname [info script]] ctat_common.tcl]

# placement pattern, D for a dummy: the single M4 unit has two dummies on each side
set m4_rows [list [concat D D [lrepeat $m4_units M] D D]]
set m4_roles {M {X X VSS}}

source [file join [file dirname [info script]] ctat_body.tcl]
