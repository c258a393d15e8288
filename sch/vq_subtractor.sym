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
B 5 -122.5 -92.5 -117.5 -87.5 {name=VIN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TAP dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VCMX dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=X dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=PH1 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=PH1B dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PH2 dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=PH2B dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -120 -90 -100 -90 {}
T {VIN} -95 -96 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {TAP} -95 -66 0 0 0.15 0.15 {}
L 4 -120 -30 -100 -30 {}
T {VCMX} -95 -36 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
T {X} 95 -6 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {PH1} -95 -6 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
T {PH1B} -95 24 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {PH2} -95 54 0 0 0.15 0.15 {}
L 4 -120 90 -100 90 {}
T {PH2B} -95 84 0 0 0.15 0.15 {}
L 4 0 -140 0 -120 {}
T {VDD} 5 -111 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
T {VSS} 5 99 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
