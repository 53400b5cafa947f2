* Fixture that closes one extractor cell's loop and measures it

* The loop's load is that of mirror_sub: pfet_01v8_lvt W=80 L=10 diodes PA
* (8 units) and PB (2 units), copies PC (2 units) into S and PN (2 units) into
* NB, so N = 4. R is one res_high_po_1p41 of length r_length. The sense sources
* VIA and VIB carry I_A and I_B into the cell.
*
* The replicas only measure and load nothing. Node REPLICA takes the loop's
* I_B for the deck's replica of M4. The M1 pair, with gate and drains held at
* the cell's, gives the part of V(SR) - V(X) that comes from the load (I_A not
* quite N I_B). Replica sizes are written out because a kit FET's W and L given
* as expressions simulate differently at ss and ff under ngbehavior=hsa.

.subckt extractor_fixture VDD VSS G SR DA DB NB REPLICA r_length=2823

* loop load
XPA1 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPA2 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPA3 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPA4 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPA5 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPA6 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPA7 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPA8 da_load da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPC1 G da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPC2 G da_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPB1 db_load db_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPB2 db_load db_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPN1 NB db_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XPN2 NB db_load VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
XR SR VSS VSS sky130_fd_pr__res_high_po_1p41 l={r_length}
VIA da_load DA 0
VIB db_load DB 0

* replicas
FM4 VSS REPLICA VIB 1
EG g_copy VSS G VSS 1
EDA da_copy VSS DA VSS 1
EDB db_copy VSS DB VSS 1
FM1A unit_a VSS VIA 0.25
VUA m1a unit_a 0
XM1A da_copy g_copy m1a VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
FM1B m1b VSS VIB 1
XM1B db_copy g_copy m1b VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
.ends
