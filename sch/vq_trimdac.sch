v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=T0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=T1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=T2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=T3}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTM}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBT}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MPI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l1 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l3 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bit inverter, static code, small} -40 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l5 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l7 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {bit inverter, static code, small} -40 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=MSP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 320 -930 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 -870 0 0 {name=l10 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l11 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 320 -900 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 260 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=MSM0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l13 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 620 -870 0 0 {name=l14 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l15 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 560 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -700 0 0 {name=MU0_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l17 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l19 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 860 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l21 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l23 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {bit inverter, static code, small} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l25 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l27 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {bit inverter, static code, small} -40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l30 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l31 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MSM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l33 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l34 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l35 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MU1_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l37 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l39 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 860 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MU1_2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l41 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l43 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 1160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 330 0 0 {name=l45 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 20 270 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l47 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {bit inverter, static code, small} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 20 530 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {bit inverter, static code, small} -40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 320 270 0 0 {name=l53 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 330 0 0 {name=l54 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l55 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 320 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MSM2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 620 330 0 0 {name=l58 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l59 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 620 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MU2_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 470 0 0 {name=l61 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 920 530 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 500 0 0 {name=l63 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MU2_2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l65 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l67 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 1160 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MU2_3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l69 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l71 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 1460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MU2_4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l73 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l75 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 1760 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 930 0 0 {name=l77 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 20 870 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l79 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 20 900 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {bit inverter, static code, small} -40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l83 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {bit inverter, static code, small} -40 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MSP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 320 870 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 930 0 0 {name=l86 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 280 900 0 0 {name=l87 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 320 900 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 260 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MSM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 620 870 0 0 {name=l89 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 620 930 0 0 {name=l90 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 580 900 0 0 {name=l91 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 620 900 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 560 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MU3_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l93 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l95 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 860 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MU3_2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l97 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l99 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 1160 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MU3_3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l101 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l103 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 1460 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MU3_4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l105 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l107 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 1760 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MU3_5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l109 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l111 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 2060 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MU3_6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=l113 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2420 1130 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l115 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2420 1100 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 2360 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1100 0 0 {name=MU3_7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2720 1070 0 0 {name=l117 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2720 1130 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l119 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 2660 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=MU3_8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3020 1070 0 0 {name=l121 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 3020 1130 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l123 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 3020 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {trim unit, 1.6 uA at VBT} 2960 1145 0 0 0.2 0.2 {}
