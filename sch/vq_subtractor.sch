v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=TAP}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VCMX}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=X}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=PH1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=PH1B}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=PH2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=PH2B}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=16.68u pd=8.34u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=1.36p ps=4.34u pd=8.68u}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {tap gate: NMOS 8u/0.3u sets the memory at slow (6u: 0.20 of a step against 0.15);
PMOS 4u/0.2u on 0.8 um2 of gate (8u/0.3u took 2.4 um2) for the phase lines' power, 0.16 of a step of memory} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.36p ps=16.68u pd=8.34u}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MP2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=1.36p ps=4.34u pd=8.68u}
C {devices/lab_pin.sym} 220 370 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 400 0 0 {name=l14 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 220 430 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {Bucket plate A to the input. Same gate and reasons as the tap switch.} 300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=1.02p ps=3.34u pd=6.68u}
C {devices/lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {VCMX gate: PMOS alone near 0.8 V; 3u/0.13u refreshes faster than 4u/0.3u at slow with less channel charge} 300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.17p ps=2.68u pd=1.34u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.68p ps=2.34u pd=4.68u}
C {devices/lab_pin.sym} 220 570 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 600 0 0 {name=l26 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 220 630 0 0 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {Bucket plate B to X. Its B-side junctions and half its channel are Cpb, its
X-side ones are in Cx. Small, so that Cpb/Cb stays near Cx/Cc (k near alpha).
p at 0.13u for the lowest channel charge per conductance near VCMX;
n at 0.3u because it carries the low end of X, near 0.5 V.} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l100 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 900 30 0 0 {name=l101 sig_type=std_logic lab=VIN}
T {Coupling capacitor, 500 fF. Top plate on X, so X carries no bottom-plate
parasitic; alpha = Cc/(Cc + Cx) is about 0.98 with the preamplifier gate and wire.} 960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CB model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l102 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 900 330 0 0 {name=l103 sig_type=std_logic lab=A}
T {Bucket, 275 fF, so that an error on X keeps at best Cc/(Cc + Cb) = 0.65 of itself a refresh.
Top plate on B: the bottom-plate parasitic lands on A, which is always driven,
and stays out of k = Cb/(Cb + Cpb).} 960 260 0 0 0.2 0.2 {}
T {estimated parasitics, removed once the slice is drawn} 860 500 0 0 0.3 0.3 {}
C {devices/capa.sym} 900 600 0 0 {name=CWA m=1 value=4f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 570 0 0 {name=l104 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 900 630 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {A: the bucket's bottom plate to substrate, about 4 fF for a 13.5 um square
(the kit's cap_cmim model carries none), and a short wire} 960 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 800 0 0 {name=CWB m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 770 0 0 {name=l106 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 900 830 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {B: the top-plate strap to the VCMX and X switches, about 3 um} 960 780 0 0 0.2 0.2 {}
