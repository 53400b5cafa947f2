v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SR1 dir=inout}
L 4 -80 -40 -60 -40 {}
T {SR1} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SR2 dir=inout}
L 4 -80 -20 -60 -20 {}
T {SR2} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREF dir=inout}
L 4 -80 0 -60 0 {}
T {VREF} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RT dir=inout}
L 4 -80 20 -60 20 {}
T {RT} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {}
T {@name} 0 65 0 0 0.25 0.25 {}
