v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -660 100 -660 {}
L 4 100 -660 100 660 {}
L 4 100 660 -100 660 {}
L 4 -100 660 -100 -660 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=VINP dir=in}
L 4 -120 -300 -100 -300 {}
T {VINP} -95 -306 0 0 0.15 0.15 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=VINM dir=in}
L 4 -120 -270 -100 -270 {}
T {VINM} -95 -276 0 0 0.15 0.15 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=UPREV dir=inout}
L 4 -120 -240 -100 -240 {}
T {UPREV} -95 -246 0 0 0.15 0.15 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=UTAP dir=inout}
L 4 -120 -210 -100 -210 {}
T {UTAP} -95 -216 0 0 0.15 0.15 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=DPREV dir=inout}
L 4 -120 -180 -100 -180 {}
T {DPREV} -95 -186 0 0 0.15 0.15 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=DTAP dir=inout}
L 4 -120 -150 -100 -150 {}
T {DTAP} -95 -156 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=T0 dir=in}
L 4 -120 -120 -100 -120 {}
T {T0} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=T1 dir=in}
L 4 -120 -90 -100 -90 {}
T {T1} -95 -96 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=T2 dir=in}
L 4 -120 -60 -100 -60 {}
T {T2} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=T3 dir=in}
L 4 -120 -30 -100 -30 {}
T {T3} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLKT dir=in}
L 4 -120 0 -100 0 {}
T {CLKT} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=CLKC dir=in}
L 4 -120 30 -100 30 {}
T {CLKC} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PH1T dir=in}
L 4 -120 60 -100 60 {}
T {PH1T} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=PH1C dir=in}
L 4 -120 90 -100 90 {}
T {PH1C} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=PH2T dir=in}
L 4 -120 120 -100 120 {}
T {PH2T} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 147.5 -117.5 152.5 {name=PH2C dir=in}
L 4 -120 150 -100 150 {}
T {PH2C} -95 144 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=VBN dir=in}
L 4 -120 180 -100 180 {}
T {VBN} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 207.5 -117.5 212.5 {name=VBPA dir=in}
L 4 -120 210 -100 210 {}
T {VBPA} -95 204 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=VBL dir=in}
L 4 -120 240 -100 240 {}
T {VBL} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 267.5 -117.5 272.5 {name=VBT dir=in}
L 4 -120 270 -100 270 {}
T {VBT} -95 264 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=VCMX dir=in}
L 4 -120 300 -100 300 {}
T {VCMX} -95 294 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=D dir=out}
L 4 100 0 120 0 {}
T {D} 95 -6 0 1 0.15 0.15 {}
B 5 -2.5 -682.5 2.5 -677.5 {name=VDD dir=inout}
L 4 0 -680 0 -660 {}
T {VDD} 5 -651 0 0 0.15 0.15 {}
B 5 -2.5 677.5 2.5 682.5 {name=VSS dir=inout}
L 4 0 680 0 660 {}
T {VSS} 5 639 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 -680 0 0 0.2 0.2 {}
