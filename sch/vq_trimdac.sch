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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bit inverter, static code, small} -40 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l5 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l7 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {bit inverter, static code, small} 260 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MSP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l10 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l11 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 560 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MSM0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l13 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l14 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l15 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 860 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MU0_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l17 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l19 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 1160 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l22 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l23 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {bit inverter, static code, small} 1460 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l25 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l27 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {bit inverter, static code, small} 1760 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l30 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l31 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 2060 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MSM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l33 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l34 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l35 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MU1_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l37 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l39 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MU1_2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l41 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l43 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l46 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l47 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {bit inverter, static code, small} 860 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l49 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l51 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {bit inverter, static code, small} 1160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l53 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l54 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l55 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 1460 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MSM2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l57 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l58 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l59 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 1760 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MU2_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l61 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l63 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 2060 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU2_2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l65 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l67 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {trim unit at VBT} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MU2_3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l69 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l71 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MU2_4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l73 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l75 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l78 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 880 0 0 0 {name=l79 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 920 0 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {bit inverter, static code, small} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l81 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l83 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {bit inverter, static code, small} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l86 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l87 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSM3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l89 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l90 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l91 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {switch, width follows bit current} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MU3_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l93 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l95 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MU3_2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 270 0 0 {name=l97 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 20 330 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l99 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 300 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {trim unit at VBT} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MU3_3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 270 0 0 {name=l101 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 320 330 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l103 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 300 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MU3_4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 270 0 0 {name=l105 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 620 330 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l107 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 300 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MU3_5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 270 0 0 {name=l109 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 920 330 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 300 0 0 {name=l111 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 300 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MU3_6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l113 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l115 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 1160 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MU3_7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l117 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l119 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 1460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MU3_8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l121 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l123 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {trim unit at VBT} 1760 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MUR0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l125 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l127 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {return reference, trim unit} 2060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MUR1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l129 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 20 630 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l131 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 600 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {return reference, trim unit} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPD l=0.5u w=1.06667u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.3627p ad=0.3627p ps=2.813u pd=2.813u}
C {devices/lab_pin.sym} 320 570 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 630 0 0 {name=l134 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 280 600 0 0 {name=l135 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 320 600 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {return diode} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 570 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 630 0 0 {name=l138 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 580 600 0 0 {name=l139 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 620 600 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {7.5 units back from VDD, saturated at 0.1 V} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPM l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 570 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 630 0 0 {name=l142 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 880 600 0 0 {name=l143 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 920 600 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {7.5 units back from VDD, saturated at 0.1 V} 860 645 0 0 0.2 0.2 {}
