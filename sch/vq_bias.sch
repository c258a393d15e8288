v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=VREFP}
C {devices/ipin.sym} -400 -1160 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} -400 -1120 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 -1080 0 0 {name=p4 lab=VBPA}
C {devices/opin.sym} -400 -1040 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -400 -1000 0 0 {name=p6 lab=VBT}
C {devices/opin.sym} -400 -960 0 0 {name=p7 lab=VCMX}
C {devices/iopin.sym} -400 -920 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -880 0 0 {name=p9 lab=VSS}
T {constant-gm core and start-up} -40 -1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=MC1A l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {VBN diode unit, 10 uA} -40 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1200 0 0 {name=MC1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 -1230 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -1170 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -1200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {VBN diode unit, 10 uA} 260 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1200 0 0 {name=MC2A l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 -1230 0 0 {name=l9 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 620 -1170 0 0 {name=l10 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4} 560 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1200 0 0 {name=MC2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 -1230 0 0 {name=l13 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 920 -1170 0 0 {name=l14 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -1200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4} 860 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1200 0 0 {name=MC2C l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 -1230 0 0 {name=l17 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=l18 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4} 1160 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1200 0 0 {name=MC2D l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 -1230 0 0 {name=l21 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 1520 -1170 0 0 {name=l22 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1520 -1200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4} 1460 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1200 0 0 {name=MC2E l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -1230 0 0 {name=l25 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 1820 -1170 0 0 {name=l26 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 -1200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4} 1760 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1200 0 0 {name=MC2F l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 -1230 0 0 {name=l29 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 2120 -1170 0 0 {name=l30 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2120 -1200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4} 2060 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1200 0 0 {name=MC2G l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2420 -1230 0 0 {name=l33 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 2420 -1170 0 0 {name=l34 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 2380 -1200 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2420 -1200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4} 2360 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -1200 0 0 {name=MC2H l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2720 -1230 0 0 {name=l37 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 2720 -1170 0 0 {name=l38 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 2680 -1200 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2720 -1200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4} 2660 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -1200 0 0 {name=RC1 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -1230 0 0 {name=l41 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 3000 -1170 0 0 {name=l42 sig_type=std_logic lab=CGMR1}
T {constant-gm resistor, matched unit} 2960 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -1200 0 0 {name=RC2 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -1230 0 0 {name=l43 sig_type=std_logic lab=CGMR1}
C {devices/lab_pin.sym} 3300 -1170 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {constant-gm resistor, matched unit} 3260 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MC3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l46 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l47 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {wide, headroom at slow corner} -40 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=MC4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 320 -1030 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -970 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l51 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {matches MC3} 260 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1000 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l54 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} 560 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1000 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 -1030 0 0 {name=l57 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 920 -970 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -1000 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {clears START once running} 860 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l61 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l63 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {kicks core out of zero} 1160 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -1000 0 0 {name=CVBN model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -1030 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1500 -970 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {VBN line decoupling} 1460 -955 0 0 0.2 0.2 {}
T {preamplifier load bias} -40 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MA1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l68 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l69 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {VBPA diode, preamp load unit} -40 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=MA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 -830 0 0 {name=l71 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {feeds 10 uA} 260 -755 0 0 0.2 0.2 {}
T {latch replica at quarter scale: follow vq_latch load, switch and tail} -40 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MR1 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.221p ad=0.221p ps=1.98u pd=1.98u}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l76 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l77 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {quarter of latch load 2.5u} -40 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l79 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l80 sig_type=std_logic lab=REPT}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {stands in for clock switch} 260 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MR3A l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l83 sig_type=std_logic lab=REPT}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l85 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {quarter of 20-unit latch tail} 560 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MR3B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l87 sig_type=std_logic lab=REPT}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l89 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {quarter of 20-unit latch tail} 860 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MR3C l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l91 sig_type=std_logic lab=REPT}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l93 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {quarter of 20-unit latch tail} 1160 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MR3D l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l95 sig_type=std_logic lab=REPT}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l97 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {quarter of 20-unit latch tail} 1460 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MR3E l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l99 sig_type=std_logic lab=REPT}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l101 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {quarter of 20-unit latch tail} 1760 -555 0 0 0.2 0.2 {}
T {swing reference VDD - 0.45 V} -40 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RW1 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l104 sig_type=std_logic lab=SWR1}
T {swing reference, matched unit} -40 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=RW2 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l105 sig_type=std_logic lab=SWR1}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l106 sig_type=std_logic lab=SWR2}
T {swing reference, matched unit} 260 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RW3 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l107 sig_type=std_logic lab=SWR2}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l108 sig_type=std_logic lab=SWR3}
T {swing reference, matched unit} 560 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=RW4 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l109 sig_type=std_logic lab=SWR3}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l110 sig_type=std_logic lab=SWR4}
T {swing reference, matched unit} 860 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=RW5 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l111 sig_type=std_logic lab=SWR4}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l112 sig_type=std_logic lab=SWR5}
T {swing reference, matched unit} 1160 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=RW6 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l113 sig_type=std_logic lab=SWR5}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l114 sig_type=std_logic lab=SWR6}
T {swing reference, matched unit} 1460 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -400 0 0 {name=RW7 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l115 sig_type=std_logic lab=SWR6}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l116 sig_type=std_logic lab=SWR7}
T {swing reference, matched unit} 1760 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -400 0 0 {name=RW8 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=l117 sig_type=std_logic lab=SWR7}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=l118 sig_type=std_logic lab=SWR8}
T {swing reference, matched unit} 2060 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=RW9 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l119 sig_type=std_logic lab=SWR8}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l120 sig_type=std_logic lab=SWR9}
T {swing reference, matched unit} 2360 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -400 0 0 {name=RW10 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 -430 0 0 {name=l121 sig_type=std_logic lab=SWR9}
C {devices/lab_pin.sym} 2700 -370 0 0 {name=l122 sig_type=std_logic lab=SWR10}
T {swing reference, matched unit} 2660 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -400 0 0 {name=RW11 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l123 sig_type=std_logic lab=SWR10}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=l124 sig_type=std_logic lab=SWR11}
T {swing reference, matched unit} 2960 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -400 0 0 {name=RW12 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=l125 sig_type=std_logic lab=SWR11}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=l126 sig_type=std_logic lab=SWR12}
T {swing reference, matched unit} 3260 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RW13 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l127 sig_type=std_logic lab=SWR12}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l128 sig_type=std_logic lab=SWR13}
T {swing reference, matched unit} -40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RW14 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l129 sig_type=std_logic lab=SWR13}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l130 sig_type=std_logic lab=SWR14}
T {swing reference, matched unit} 260 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RW15 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l131 sig_type=std_logic lab=SWR14}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l132 sig_type=std_logic lab=SWR15}
T {swing reference, matched unit} 560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=RW16 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l133 sig_type=std_logic lab=SWR15}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l134 sig_type=std_logic lab=SWR16}
T {swing reference, matched unit} 860 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RW17 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l135 sig_type=std_logic lab=SWR16}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l136 sig_type=std_logic lab=SWR17}
T {swing reference, matched unit} 1160 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=RW18 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l137 sig_type=std_logic lab=SWR17}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l138 sig_type=std_logic lab=SWREF}
T {swing reference, matched unit} 1460 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MW1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l139 sig_type=std_logic lab=SWREF}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l141 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {10 uA sets 0.45 V drop} 1760 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -200 0 0 {name=CSWR model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l143 sig_type=std_logic lab=SWREF}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {holds reference to VDD} 2060 -155 0 0 0.2 0.2 {}
T {swing loop amplifier} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MO1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l145 sig_type=std_logic lab=OTAIL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l147 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MO2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l149 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 320 30 0 0 {name=l150 sig_type=std_logic lab=OTAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l151 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {input pair, low offset} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MO3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l153 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l154 sig_type=std_logic lab=OTAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l155 sig_type=std_logic lab=SWREF}
C {devices/lab_pin.sym} 620 0 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {matches MO2} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MO4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l158 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l159 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {load diode} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MO5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l162 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l163 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {matches MO4} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MO6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l166 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l167 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {sources into VBP} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MO7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l170 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l171 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {matches MO6} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MO8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l173 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l175 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {output mirror diode} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MO9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l177 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l179 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {sinks from VBP, low swing} 2360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=CVBP model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l181 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {dominant pole of swing loop} 2660 45 0 0 0.2 0.2 {}
T {reference divider, taps at half and seven twelfths} -40 120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RD1 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l183 sig_type=std_logic lab=DIV1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l184 sig_type=std_logic lab=VREFN}
T {equal segment, ratio sets fraction} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RD2 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l185 sig_type=std_logic lab=DIV2}
C {devices/lab_pin.sym} 300 230 0 0 {name=l186 sig_type=std_logic lab=DIV1}
T {equal segment, ratio sets fraction} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RD3 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l187 sig_type=std_logic lab=DIV3}
C {devices/lab_pin.sym} 600 230 0 0 {name=l188 sig_type=std_logic lab=DIV2}
T {equal segment, ratio sets fraction} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RD4 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l189 sig_type=std_logic lab=DIV4}
C {devices/lab_pin.sym} 900 230 0 0 {name=l190 sig_type=std_logic lab=DIV3}
T {equal segment, ratio sets fraction} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RD5 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l191 sig_type=std_logic lab=DIV5}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l192 sig_type=std_logic lab=DIV4}
T {equal segment, ratio sets fraction} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RD6 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l193 sig_type=std_logic lab=TRIMREF}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l194 sig_type=std_logic lab=DIV5}
T {equal segment, ratio sets fraction} 1460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RD7 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l195 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l196 sig_type=std_logic lab=TRIMREF}
T {equal segment, ratio sets fraction} 1760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RD8 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l197 sig_type=std_logic lab=DIV8}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l198 sig_type=std_logic lab=CMREF}
T {equal segment, ratio sets fraction} 2060 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RD9 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l199 sig_type=std_logic lab=DIV9}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l200 sig_type=std_logic lab=DIV8}
T {equal segment, ratio sets fraction} 2360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 200 0 0 {name=RD10 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l201 sig_type=std_logic lab=DIV10}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l202 sig_type=std_logic lab=DIV9}
T {equal segment, ratio sets fraction} 2660 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RD11 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l203 sig_type=std_logic lab=DIV11}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l204 sig_type=std_logic lab=DIV10}
T {equal segment, ratio sets fraction} 2960 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 200 0 0 {name=RD12 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 170 0 0 {name=l205 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 3300 230 0 0 {name=l206 sig_type=std_logic lab=DIV11}
T {equal segment, ratio sets fraction} 3260 245 0 0 0.2 0.2 {}
T {trim reference} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 370 0 0 {name=l207 sig_type=std_logic lab=TTAIL}
C {devices/lab_pin.sym} 20 430 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l209 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 400 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 320 370 0 0 {name=l211 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 320 430 0 0 {name=l212 sig_type=std_logic lab=TTAIL}
C {devices/lab_pin.sym} 280 400 0 0 {name=l213 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 320 400 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {input pair, low offset} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MT3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 370 0 0 {name=l215 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 620 430 0 0 {name=l216 sig_type=std_logic lab=TTAIL}
C {devices/lab_pin.sym} 580 400 0 0 {name=l217 sig_type=std_logic lab=TRIMREF}
C {devices/lab_pin.sym} 620 400 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {matches MT2} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MT4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 370 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 430 0 0 {name=l220 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 880 400 0 0 {name=l221 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 920 400 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {load diode} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MT5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l224 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l225 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l226 sig_type=std_logic lab=VDD}
T {matches MT4} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MT6A l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l228 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l229 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l230 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 1460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MT6B l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l232 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l233 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l234 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 1760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MT6C l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l236 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l237 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l238 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 2060 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MT6D l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l240 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l241 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l242 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 2360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MT6E l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l244 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l245 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l246 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 2660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MT7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l248 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l249 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l250 sig_type=std_logic lab=VDD}
T {one unit, 1.6 uA out} 2960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=MT8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3320 370 0 0 {name=l251 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 3320 430 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l253 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 3320 400 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit} 3260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RT1 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l255 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 0 630 0 0 {name=l256 sig_type=std_logic lab=TR1}
T {trim resistor, matched unit} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RT2 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l257 sig_type=std_logic lab=TR1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l258 sig_type=std_logic lab=TR2}
T {trim resistor, matched unit} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RT3 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l259 sig_type=std_logic lab=TR2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l260 sig_type=std_logic lab=TR3}
T {trim resistor, matched unit} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RT4 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l261 sig_type=std_logic lab=TR3}
C {devices/lab_pin.sym} 900 630 0 0 {name=l262 sig_type=std_logic lab=TR4}
T {trim resistor, matched unit} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RT5 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l263 sig_type=std_logic lab=TR4}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l264 sig_type=std_logic lab=TR5}
T {trim resistor, matched unit} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RT6 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l265 sig_type=std_logic lab=TR5}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l266 sig_type=std_logic lab=TR6}
T {trim resistor, matched unit} 1460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RT7 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l267 sig_type=std_logic lab=TR6}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l268 sig_type=std_logic lab=TR7}
T {trim resistor, matched unit} 1760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RT8 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l269 sig_type=std_logic lab=TR7}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l270 sig_type=std_logic lab=TR8}
T {trim resistor, matched unit} 2060 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RT9 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l271 sig_type=std_logic lab=TR8}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l272 sig_type=std_logic lab=TR9}
T {trim resistor, matched unit} 2360 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=RT10 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l273 sig_type=std_logic lab=TR9}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l274 sig_type=std_logic lab=TR10}
T {trim resistor, matched unit} 2660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RT11 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l275 sig_type=std_logic lab=TR10}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l276 sig_type=std_logic lab=TR11}
T {trim resistor, matched unit} 2960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 600 0 0 {name=RT12 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 570 0 0 {name=l277 sig_type=std_logic lab=TR11}
C {devices/lab_pin.sym} 3300 630 0 0 {name=l278 sig_type=std_logic lab=TR12}
T {trim resistor, matched unit} 3260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RT13 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l279 sig_type=std_logic lab=TR12}
C {devices/lab_pin.sym} 0 830 0 0 {name=l280 sig_type=std_logic lab=TR13}
T {trim resistor, matched unit} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RT14 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l281 sig_type=std_logic lab=TR13}
C {devices/lab_pin.sym} 300 830 0 0 {name=l282 sig_type=std_logic lab=TR14}
T {trim resistor, matched unit} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RT15 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l283 sig_type=std_logic lab=TR14}
C {devices/lab_pin.sym} 600 830 0 0 {name=l284 sig_type=std_logic lab=TR15}
T {trim resistor, matched unit} 560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RT16 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 770 0 0 {name=l285 sig_type=std_logic lab=TR15}
C {devices/lab_pin.sym} 900 830 0 0 {name=l286 sig_type=std_logic lab=TR16}
T {trim resistor, matched unit} 860 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RT17 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l287 sig_type=std_logic lab=TR16}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l288 sig_type=std_logic lab=TR17}
T {trim resistor, matched unit} 1160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RT18 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l289 sig_type=std_logic lab=TR17}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l290 sig_type=std_logic lab=VREFN}
T {trim resistor, matched unit} 1460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CTG model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l291 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l292 sig_type=std_logic lab=VDD}
T {dominant pole of trim loop} 1760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CVBT model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l293 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {VBT line decoupling} 2060 845 0 0 0.2 0.2 {}
T {VCMX buffer} -40 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MX1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 970 0 0 {name=l295 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l297 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MX2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 970 0 0 {name=l299 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l301 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {second tail unit, 20 uA} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MX3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 970 0 0 {name=l303 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l304 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l305 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {input pair, low offset} 560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MX4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 970 0 0 {name=l307 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l308 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l309 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {unity feedback side} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MX5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l312 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l313 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l314 sig_type=std_logic lab=VDD}
T {load diode} 1160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MX6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l316 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l317 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l318 sig_type=std_logic lab=VDD}
T {matches MX5} 1460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CVCMX model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l319 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {bucket charge reservoir} 1760 1045 0 0 0.2 0.2 {}
