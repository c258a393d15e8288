v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=PH1}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=PH2}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=CLKT}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=CLKC}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=PH1T}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=PH1C}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=PH2T}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=PH2C}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCKG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {drives one slice in slice benches, the macro straps CLK to the spine} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPCKG l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {drives one slice in slice benches, the macro straps CLK to the spine} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNCKC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {holds the unused CLKC line low} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNP1G l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=PH1T}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {pin drives the PH1 line} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPP1G l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 sig_type=std_logic lab=PH1T}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {pin drives the PH1 line} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNP1C l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=PH1C}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {complement line driver} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPP1C l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 sig_type=std_logic lab=PH1C}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {complement line driver} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MNP2G l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=PH2T}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pin drives the PH2 line} 260 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPP2G l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 620 290 0 0 {name=l34 sig_type=std_logic lab=PH2T}
C {devices/lab_pin.sym} 580 260 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {pin drives the PH2 line} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNP2C l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 sig_type=std_logic lab=PH2C}
C {devices/lab_pin.sym} 920 290 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 260 0 0 {name=l39 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {complement line driver} 860 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPP2C l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l42 sig_type=std_logic lab=PH2C}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l43 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {complement line driver} 1160 305 0 0 0.2 0.2 {}
