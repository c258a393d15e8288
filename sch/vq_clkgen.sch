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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCKIN l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=CKBAR}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {inverting branch, fanout near 2} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPCKIN l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=CKBAR}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {inverting branch pull-up} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNCKG l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=CKPASS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {passgate, delay of one inverter} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPCKG l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=CKPASS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {passgate, delay of one inverter} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNCKK1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=CKPASS}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=CKBAR}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {weak cross pair aligns crossings} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPCKK1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=CKPASS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=CKBAR}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {weak cross pair pull-up} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNCKK2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=CKBAR}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=CKPASS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {weak cross pair aligns crossings} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MPCKK2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 sig_type=std_logic lab=CKBAR}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 sig_type=std_logic lab=CKPASS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {weak cross pair pull-up} 260 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MNCKT l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 620 290 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 260 0 0 {name=l35 sig_type=std_logic lab=CKBAR}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {spine driver, 320 fF spine} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MPCKT l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 290 0 0 {name=l38 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 880 260 0 0 {name=l39 sig_type=std_logic lab=CKBAR}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {spine pull-up, 5u fingers} 860 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNCKC l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l43 sig_type=std_logic lab=CKPASS}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {spine driver, 320 fF spine} 1160 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MPCKC l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l46 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l47 sig_type=std_logic lab=CKPASS}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {spine pull-up, 5u fingers} 1460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNP1IN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=P1BAR}
C {devices/lab_pin.sym} 20 550 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l51 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {inverting branch, fanout near 2} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MPP1IN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 320 490 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 550 0 0 {name=l54 sig_type=std_logic lab=P1BAR}
C {devices/lab_pin.sym} 280 520 0 0 {name=l55 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 320 520 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {inverting branch pull-up} 260 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MNP1G l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 620 490 0 0 {name=l57 sig_type=std_logic lab=P1PASS}
C {devices/lab_pin.sym} 620 550 0 0 {name=l58 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 580 520 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {passgate, delay of one inverter} 560 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPP1G l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 920 490 0 0 {name=l61 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 920 550 0 0 {name=l62 sig_type=std_logic lab=P1PASS}
C {devices/lab_pin.sym} 880 520 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 520 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {passgate, delay of one inverter} 860 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNP1K1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l65 sig_type=std_logic lab=P1PASS}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l67 sig_type=std_logic lab=P1BAR}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {weak cross pair aligns crossings} 1160 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MPP1K1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l70 sig_type=std_logic lab=P1PASS}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l71 sig_type=std_logic lab=P1BAR}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {weak cross pair pull-up} 1460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNP1K2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 sig_type=std_logic lab=P1BAR}
C {devices/lab_pin.sym} 20 810 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 780 0 0 {name=l75 sig_type=std_logic lab=P1PASS}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {weak cross pair aligns crossings} -40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MPP1K2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 750 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 810 0 0 {name=l78 sig_type=std_logic lab=P1BAR}
C {devices/lab_pin.sym} 280 780 0 0 {name=l79 sig_type=std_logic lab=P1PASS}
C {devices/lab_pin.sym} 320 780 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {weak cross pair pull-up} 260 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MNP1T l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 620 750 0 0 {name=l81 sig_type=std_logic lab=PH1T}
C {devices/lab_pin.sym} 620 810 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 780 0 0 {name=l83 sig_type=std_logic lab=P1BAR}
C {devices/lab_pin.sym} 620 780 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {spine driver, 350 fF phase line} 560 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MPP1T l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 920 750 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 810 0 0 {name=l86 sig_type=std_logic lab=PH1T}
C {devices/lab_pin.sym} 880 780 0 0 {name=l87 sig_type=std_logic lab=P1BAR}
C {devices/lab_pin.sym} 920 780 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {spine driver pull-up, twice NMOS} 860 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNP1C l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l89 sig_type=std_logic lab=PH1C}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l91 sig_type=std_logic lab=P1PASS}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {spine driver, 350 fF phase line} 1160 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MPP1C l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l94 sig_type=std_logic lab=PH1C}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l95 sig_type=std_logic lab=P1PASS}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {spine driver pull-up, twice NMOS} 1460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNP2IN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 sig_type=std_logic lab=P2BAR}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l99 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {inverting branch, fanout near 2} -40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=MPP2IN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l102 sig_type=std_logic lab=P2BAR}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l103 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {inverting branch pull-up} 260 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MNP2G l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l105 sig_type=std_logic lab=P2PASS}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l106 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {passgate, delay of one inverter} 560 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MPP2G l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l109 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l110 sig_type=std_logic lab=P2PASS}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {passgate, delay of one inverter} 860 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MNP2K1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l113 sig_type=std_logic lab=P2PASS}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l115 sig_type=std_logic lab=P2BAR}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {weak cross pair aligns crossings} 1160 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=MPP2K1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l118 sig_type=std_logic lab=P2PASS}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l119 sig_type=std_logic lab=P2BAR}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {weak cross pair pull-up} 1460 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNP2K2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 sig_type=std_logic lab=P2BAR}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l123 sig_type=std_logic lab=P2PASS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {weak cross pair aligns crossings} -40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MPP2K2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l126 sig_type=std_logic lab=P2BAR}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l127 sig_type=std_logic lab=P2PASS}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {weak cross pair pull-up} 260 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MNP2T l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l129 sig_type=std_logic lab=PH2T}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l131 sig_type=std_logic lab=P2BAR}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {spine driver, 350 fF phase line} 560 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MPP2T l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l134 sig_type=std_logic lab=PH2T}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l135 sig_type=std_logic lab=P2BAR}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {spine driver pull-up, twice NMOS} 860 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNP2C l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l137 sig_type=std_logic lab=PH2C}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l139 sig_type=std_logic lab=P2PASS}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {spine driver, 350 fF phase line} 1160 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MPP2C l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l142 sig_type=std_logic lab=PH2C}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l143 sig_type=std_logic lab=P2PASS}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {spine driver pull-up, twice NMOS} 1460 1345 0 0 0.2 0.2 {}
