v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
T {VSS} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=inout}
L 4 -80 -40 -60 -40 {}
T {G} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S dir=inout}
L 4 -80 -20 -60 -20 {}
T {S} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SR dir=inout}
L 4 -80 0 -60 0 {}
T {SR} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=DA dir=inout}
L 4 -80 20 -60 20 {}
T {DA} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DB dir=inout}
L 4 -80 40 -60 40 {}
T {DB} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=NB dir=inout}
L 4 -80 60 -60 60 {}
T {NB} -55 54 0 0 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {}
T {@name} 0 85 0 0 0.25 0.25 {}
