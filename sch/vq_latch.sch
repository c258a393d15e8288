v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INM}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTM}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=LCK}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=LCKB}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=RSTB}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBL}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RLP w=0.5u l=6.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=OUTP}
T {linear load, 3.5 k for 0.8 V at 230 uA} -40 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=RLM w=0.5u l=6.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l6 sig_type=std_logic lab=OUTM}
T {linear load, matches RLP} 260 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l10 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l11 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {reset, half width: output node} 560 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l13 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l14 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {tracking pair, small for output cap} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MIM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l18 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l19 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {tracking pair, matches MIP} 260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MXP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l22 sig_type=std_logic lab=REGEN}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l23 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {cross pair, gm over C at 200 uA} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MXM l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l25 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l26 sig_type=std_logic lab=REGEN}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {cross pair, matches MXP} 860 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MST l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l29 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l31 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {track switch, tail headroom at slow} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l33 sig_type=std_logic lab=REGEN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l35 sig_type=std_logic lab=LCK}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {regenerate switch, matches MST} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 270 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l39 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 20 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA at VBL} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MT2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 270 0 0 {name=l41 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l43 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 320 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MT3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 330 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l47 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MT4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 270 0 0 {name=l49 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 330 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 300 0 0 {name=l51 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 920 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MT5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l53 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l55 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MT6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l57 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l59 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MT7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l61 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l63 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MT8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l65 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l67 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MT9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 470 0 0 {name=l69 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 530 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l71 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 20 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MT10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 470 0 0 {name=l73 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 530 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 500 0 0 {name=l75 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 320 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MT11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 470 0 0 {name=l77 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 530 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 500 0 0 {name=l79 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 620 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MT12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 470 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 530 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 500 0 0 {name=l83 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 920 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MT13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l85 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l87 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MT14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l89 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l91 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MT15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l93 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l95 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MT16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l97 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l99 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MT17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 670 0 0 {name=l101 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 730 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l103 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 20 700 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MT18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 670 0 0 {name=l105 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 730 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 700 0 0 {name=l107 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 320 700 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MT19 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 670 0 0 {name=l109 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 730 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 700 0 0 {name=l111 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 620 700 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MT20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 670 0 0 {name=l113 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 730 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 700 0 0 {name=l115 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 920 700 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MT21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l117 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l119 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MT22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l121 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l123 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MT23 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l125 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l127 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MT24 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l129 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l131 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MT25 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 970 0 0 {name=l133 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l135 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MT26 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 970 0 0 {name=l137 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l139 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MT27 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 970 0 0 {name=l141 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l143 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MT28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 970 0 0 {name=l145 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l147 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {28 tail units for 230 uA, set by the swing loop} 0 1300 0 0 0.3 0.3 {}
