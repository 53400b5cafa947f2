* Fixture that closes one extractor cell's loop and measures it

* The loop's load is that of mirror_sub: pfet_01v8_lvt diodes PA (N units) and
* PB, the copy PC into S and PN into NB. R is one res_high_po_1p41 of length
* r_length. The sense sources VIA and VIB carry I_A and I_B into the cell.
*
* The replicas only measure and load nothing. M4's gives V_G4 at the loop's
* I_B. M1's pair, with gate and drains held at the cell's, gives the part of
* V(SR) - V(X) that comes from the load (I_A not quite N I_B). Their sizes
* are the unit of both device lists, written out because a kit FET's W and L
* given as expressions simulate differently at ss and ff under ngbehavior=hsa.

.subckt extractor_fixture VDD VSS G SR DA DB NB r_length=2352 m4_units=1

* loop load, N = 4
XPA1 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XPA2 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XPA3 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XPA4 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XPC G da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XPB db_load db_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XPN NB db_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XR SR VSS VSS sky130_fd_pr__res_high_po_1p41 l={r_length}
VIA da_load DA 0
VIB db_load DB 0

* replicas
FM4 VSS m4 VIB 1
XM4 m4 m4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 m={m4_units}
EG g_copy VSS G VSS 1
EDA da_copy VSS DA VSS 1
EDB db_copy VSS DB VSS 1
FM1A unit_a VSS VIA 0.25
VUA m1a unit_a 0
XM1A da_copy g_copy m1a VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
FM1B m1b VSS VIB 1
XM1B db_copy g_copy m1b VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
.ends
