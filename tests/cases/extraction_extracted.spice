* small cell for tests/test_extraction_summary.py, extracted side
.subckt pair A B VSS
X0 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X4 A net_1 VSS sky130_fd_pr__res_high_po_1p41 l=10
X5 net_1 B VSS sky130_fd_pr__res_high_po_1p41 l=10
X6 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=10
X7 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=10
Cw0 A VSS 1.25e-14
Cw1 A B 3e-15
Cw2 B VSS 2.2e-15
Cw3 net_1 VSS 1.1f
Cw4 net_1 A 0.4f
.ends pair
