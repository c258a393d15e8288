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
B 5 -122.5 -92.5 -117.5 -87.5 {name=CLKT dir=in}
L 4 -120 -90 -100 -90 {}
T {CLKT} -95 -96 0 0 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=LCKB dir=out}
L 4 100 -90 120 -90 {}
T {LCKB} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=RSTB dir=out}
L 4 100 -60 120 -60 {}
T {RSTB} 95 -66 0 1 0.15 0.15 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} 5 -111 0 0 0.15 0.15 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 140 0 120 {}
T {VSS} 5 99 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
