v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=RT dir=inout}
L 4 -80 -90 -60 -90 {}
T {RT} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VREF dir=inout}
L 4 -80 -70 -60 -70 {}
T {VREF} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {VSS} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
L 4 -80 -30 -60 -30 {}
T {VDD} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=T0 dir=inout}
L 4 -80 -10 -60 -10 {}
T {T0} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=T1 dir=inout}
L 4 -80 10 -60 10 {}
T {T1} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=T2 dir=inout}
L 4 -80 30 -60 30 {}
T {T2} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=T3 dir=inout}
L 4 -80 50 -60 50 {}
T {T3} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=T4 dir=inout}
L 4 -80 70 -60 70 {}
T {T4} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=T5 dir=inout}
L 4 -80 90 -60 90 {}
T {T5} -55 84 0 0 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.25 0.25 {}
T {@name} 0 115 0 0 0.25 0.25 {}
