v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
L 4 -80 -100 -60 -100 {}
T {VDD} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
L 4 -80 -80 -60 -80 {}
T {VSS} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=EN dir=inout}
L 4 -80 -60 -60 -60 {}
T {EN} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=S1 dir=inout}
L 4 -80 -40 -60 -40 {}
T {S1} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S2 dir=inout}
L 4 -80 -20 -60 -20 {}
T {S2} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G1 dir=inout}
L 4 -80 0 -60 0 {}
T {G1} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G2 dir=inout}
L 4 -80 20 -60 20 {}
T {G2} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DA1 dir=inout}
L 4 -80 40 -60 40 {}
T {DA1} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=DA2 dir=inout}
L 4 -80 60 -60 60 {}
T {DA2} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=DB1 dir=inout}
L 4 -80 80 -60 80 {}
T {DB1} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=DB2 dir=inout}
L 4 -80 100 -60 100 {}
T {DB2} -55 94 0 0 0.2 0.2 {}
T {@symname} 0 -150 0 0 0.25 0.25 {}
T {@name} 0 125 0 0 0.25 0.25 {}
