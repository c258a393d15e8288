v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=INM}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=CLKT}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=D}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input, 1.2 fF on the latch node} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input, matches MIP} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {fires on CLKT, narrow to slow the sag at fast} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {precharge while the latch tracks} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPRQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {precharge while the latch tracks} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {restores the losing node} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPXM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {restores the losing node} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MPD l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {sets D, 20 fF} 260 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 290 0 0 {name=l34 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 260 0 0 {name=l35 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {Q to the pull-down, wide for the QB rise} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 920 290 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 260 0 0 {name=l39 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Q to the pull-down, only resets QB} 860 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPQL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l43 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {gate load, evens Q with P} 1160 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MND l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l47 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {clears D, 20 fF} 1460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNKD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=DK}
C {devices/lab_pin.sym} 20 550 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l51 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {D keeper sense} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MPKD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 320 490 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 550 0 0 {name=l54 sig_type=std_logic lab=DK}
C {devices/lab_pin.sym} 280 520 0 0 {name=l55 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 520 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {D keeper sense} 260 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPKF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 490 0 0 {name=l57 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 620 550 0 0 {name=l58 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 580 520 0 0 {name=l59 sig_type=std_logic lab=DK}
C {devices/lab_pin.sym} 620 520 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {keeper, holds D at the rail} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPKE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 490 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 550 0 0 {name=l62 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 880 520 0 0 {name=l63 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 920 520 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {keeper off while D clears} 860 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNKF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l65 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l66 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l67 sig_type=std_logic lab=DK}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {keeper, holds D at the rail} 1160 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNKE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l69 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l71 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {keeper off while D sets} 1460 565 0 0 0.2 0.2 {}
