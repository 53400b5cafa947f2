v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDD dir=inout}
L 4 -80 -70 -60 -70 {}
T {VDD} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {VSS} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VREF dir=inout}
L 4 -80 -30 -60 -30 {}
T {VREF} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VTRIM dir=inout}
L 4 -80 -10 -60 -10 {}
T {VTRIM} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=EN_CMP dir=inout}
L 4 -80 10 -60 10 {}
T {EN_CMP} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=AZ dir=inout}
L 4 -80 30 -60 30 {}
T {AZ} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=STROBE dir=inout}
L 4 -80 50 -60 50 {}
T {STROBE} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=OUT dir=inout}
L 4 -80 70 -60 70 {}
T {OUT} -55 64 0 0 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.25 0.25 {}
T {@name} 0 95 0 0 0.25 0.25 {}
