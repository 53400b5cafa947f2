# ctat_weak layout: M4 diode rows, M1 pair, M2 mirror and the MIM on S

# sizes from cells/src/ctat_weak.cell
set m4_w 1.5
set m4_l 20
set m4_units 256
set m4_per_row 4
set m1_w 40
set m1_l 4
set m1a_units 4
set m1b_units 1
set m2_w 4
set m2_l 16
set m2_units 2
set cap_w 50
set cap_l 50
set cap_units 1
set cap_columns 1

# M4 rows beside the M1, M2 and MIM block hold m4_per_row units, and the rows
# above it take as many as the cell's width allows
set cell ctat_weak
set floorplan packed
set row_gap 0.6
set ports {VSS G S SR DA DB NB}
set channel_nets {X G SR DA DB NB S}
set m4_roles {M {X X VSS}}

source [file join [file dirname [info script]] ctat_common.tcl]
source [file join [file dirname [info script]] ctat_body.tcl]
