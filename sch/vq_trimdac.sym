v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=T0 dir=in}
L 4 -120 -60 -100 -60 {}
T {T0} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=T1 dir=in}
L 4 -120 -30 -100 -30 {}
T {T1} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=T2 dir=in}
L 4 -120 0 -100 0 {}
T {T2} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=T3 dir=in}
L 4 -120 30 -100 30 {}
T {T3} -95 24 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUTP dir=out}
L 4 100 0 120 0 {}
T {OUTP} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=OUTM dir=out}
L 4 100 30 120 30 {}
T {OUTM} 95 24 0 1 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBT dir=in}
L 4 -120 60 -100 60 {}
T {VBT} -95 54 0 0 0.15 0.15 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} 5 -111 0 0 0.15 0.15 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 140 0 120 {}
T {VSS} 5 99 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
