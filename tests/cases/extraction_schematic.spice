* small cell for tests/test_extraction_summary.py, schematic side
.subckt pair A B VSS
*.iopin A
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=3 m=3
XR1 A n1 VSS sky130_fd_pr__res_high_po_1p41 L=10
XR2 n1 B VSS sky130_fd_pr__res_high_po_1p41 L=10
XRD VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=10
CW A VSS 5f
.ends
