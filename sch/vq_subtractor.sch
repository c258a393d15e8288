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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {Switch 1: plate A to tap. L=0.3u because the 0.13u device has a higher threshold;
p twice n for balanced on-resistance at mid-rail; 4u n gives about 4 kohm at ss, -40 C, 1.08 V.} 300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {Switch 2: plate B to preamp common mode. L=0.3u because the 0.13u device has a higher threshold;
p twice n for balanced on-resistance at mid-rail; 4u n gives about 4 kohm at ss, -40 C, 1.08 V.} 300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MP3 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {devices/lab_pin.sym} 220 370 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 400 0 0 {name=l22 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 220 430 0 0 {name=l23 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {Switch 3: plate A to input. L=0.3u because the 0.13u device has a higher threshold;
p twice n for balanced on-resistance at mid-rail; 4u n gives about 4 kohm at ss, -40 C, 1.08 V.} 300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP4 l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.7u pd=10.7u}
C {devices/lab_pin.sym} 220 570 0 0 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 600 0 0 {name=l30 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 220 630 0 0 {name=l31 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 600 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {Switch 4: plate B to preamp gate. L=0.3u because the 0.13u device has a higher threshold;
p held to 5u: its turn-off charge lands on X, and 5u against 4u n nulls the settled offset at tt.} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 900 30 0 0 {name=l34 sig_type=std_logic lab=VIN}
T {Coupling capacitor: 18.2u square gives 500 fF at 1.5 fF/um2 plus fringe.
Top plate on X, bottom plate on the driven input.} 960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CB model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l35 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 900 330 0 0 {name=l36 sig_type=std_logic lab=A}
T {Bucket capacitor: 9.1u square gives 125 fF, a quarter of the coupling capacitor.
Top plate on B, which meets X; bottom plate on A, which is always driven.} 960 260 0 0 0.2 0.2 {}
