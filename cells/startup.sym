v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=VDD dir=inout}
L 4 -80 -110 -60 -110 {}
T {VDD} -55 -116 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VSS dir=inout}
L 4 -80 -90 -60 -90 {}
T {VSS} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=EN dir=inout}
L 4 -80 -70 -60 -70 {}
T {EN} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=S1 dir=inout}
L 4 -80 -50 -60 -50 {}
T {S1} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=S2 dir=inout}
L 4 -80 -30 -60 -30 {}
T {S2} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=G1 dir=inout}
L 4 -80 -10 -60 -10 {}
T {G1} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G2 dir=inout}
L 4 -80 10 -60 10 {}
T {G2} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=DA1 dir=inout}
L 4 -80 30 -60 30 {}
T {DA1} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=DA2 dir=inout}
L 4 -80 50 -60 50 {}
T {DA2} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=DB1 dir=inout}
L 4 -80 70 -60 70 {}
T {DB1} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=DB2 dir=inout}
L 4 -80 90 -60 90 {}
T {DB2} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=BN dir=inout}
L 4 -80 110 -60 110 {}
T {BN} -55 104 0 0 0.2 0.2 {}
T {@symname} 0 -160 0 0 0.25 0.25 {}
T {@name} 0 135 0 0 0.25 0.25 {}
