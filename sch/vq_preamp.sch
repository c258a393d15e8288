v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INM}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTM}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VBPA}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=EQB}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MLP l=0.16u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.391p ad=0.391p ps=2.98u pd=2.98u}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {triode load, 1/gds held by the gain loop} -40 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MLM l=0.16u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.391p ad=0.391p ps=2.98u pd=2.98u}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l6 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l7 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {triode load, 1/gds held by the gain loop} 260 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MIP l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l9 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input pair, 4u for gm at the tail's current; its gate costs alpha 0.003} 560 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MIM l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l15 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {input pair, 4u for gm at the tail's current; its gate costs alpha 0.003} 860 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MT0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA at VBN} 1160 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MT1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA at VBN} 1460 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MT2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA at VBN} 1760 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MT3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA at VBN} 2060 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l33 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l34 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l35 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {equaliser half, on while the latch regenerates: clears the overload before tracking} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MEM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l46 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l47 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {equaliser half, mirrored so each output sees one drain and one source} 860 -255 0 0 0.2 0.2 {}
