* VREF load for the benches: an nfet_01v8 input pair and its wire

.subckt vref_load VREF VSS
CW_LOAD VREF VSS 100f
XLA da VREF tail VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XLB db vcm tail VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
VLD da VSS 1.2
VLB db VSS 1.2
VCM vcm VSS 0.5
ITAIL tail VSS 1u
.ends
