* core cells with extracted capacitance
.subckt ctat_weak VSS G S SR DA DB NB
XM4 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt L=10 W=3
C0 S VSS 1.2f
.ends
.subckt ctat_strong VSS G S SR DA DB NB
XM4 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt L=10 W=3
C0 G VSS 0.8f
.ends
.subckt mirror_sub VDD VSS DA1 DB1 NB1 S1 DA2 DB2 NB2 S2 VREF
XPA1 DA1 DA1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=80
C0 VREF VSS 3.4f
.ends
.subckt res_array SR1 SR2 VREF RT VSS
XR1 SR1 VSS VSS sky130_fd_pr__res_high_po_1p41 L=10
C0 SR1 VSS 2.1f
.ends
