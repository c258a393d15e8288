v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -90 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=INP dir=in}
L 4 -120 -30 -100 -30 {}
T {INP} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INM dir=in}
L 4 -120 0 -100 0 {}
T {INM} -95 -6 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUTP dir=out}
L 4 100 0 120 0 {}
T {OUTP} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=OUTM dir=out}
L 4 100 30 120 30 {}
T {OUTM} 95 24 0 1 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VBN dir=in}
L 4 -120 30 -100 30 {}
T {VBN} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBPA dir=in}
L 4 -120 60 -100 60 {}
T {VBPA} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=EQB dir=in}
L 4 -120 90 -100 90 {}
T {EQB} -95 84 0 0 0.15 0.15 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 4 0 -110 0 -90 {}
T {VDD} 5 -81 0 0 0.15 0.15 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 140 0 120 {}
T {VSS} 5 99 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 -110 0 0 0.2 0.2 {}
