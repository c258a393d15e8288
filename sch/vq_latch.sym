v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -210 100 -210 {}
L 4 100 -210 100 210 {}
L 4 100 210 -100 210 {}
L 4 -100 210 -100 -210 {}
B 5 -122.5 -77.5 -117.5 -72.5 {name=INP dir=in}
L 4 -120 -75 -100 -75 {}
T {INP} -95 -81 0 0 0.15 0.15 {}
B 5 -122.5 -47.5 -117.5 -42.5 {name=INM dir=in}
L 4 -120 -45 -100 -45 {}
T {INM} -95 -51 0 0 0.15 0.15 {}
B 5 -122.5 -17.5 -117.5 -12.5 {name=LCK dir=in}
L 4 -120 -15 -100 -15 {}
T {LCK} -95 -21 0 0 0.15 0.15 {}
B 5 -122.5 12.5 -117.5 17.5 {name=LCKB dir=in}
L 4 -120 15 -100 15 {}
T {LCKB} -95 9 0 0 0.15 0.15 {}
B 5 -122.5 42.5 -117.5 47.5 {name=RSTB dir=in}
L 4 -120 45 -100 45 {}
T {RSTB} -95 39 0 0 0.15 0.15 {}
B 5 -122.5 72.5 -117.5 77.5 {name=VBL dir=in}
L 4 -120 75 -100 75 {}
T {VBL} -95 69 0 0 0.15 0.15 {}
B 5 117.5 -17.5 122.5 -12.5 {name=OUTP dir=out}
L 4 100 -15 120 -15 {}
T {OUTP} 95 -21 0 1 0.15 0.15 {}
B 5 117.5 12.5 122.5 17.5 {name=OUTM dir=out}
L 4 100 15 120 15 {}
T {OUTM} 95 9 0 1 0.15 0.15 {}
B 5 -2.5 -232.5 2.5 -227.5 {name=VDD dir=inout}
L 4 0 -230 0 -210 {}
T {VDD} 5 -201 0 0 0.15 0.15 {}
B 5 -2.5 227.5 2.5 232.5 {name=VSS dir=inout}
L 4 0 230 0 210 {}
T {VSS} 5 189 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 -230 0 0 0.2 0.2 {}
