v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -1400 0 0 {name=p1 lab=CGMN}
C {devices/opin.sym} -400 -1360 0 0 {name=p2 lab=CGMX}
C {devices/opin.sym} -400 -1320 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -400 -1280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -1240 0 0 {name=p5 lab=VSS}
T {constant-gm core and start-up} -40 -1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=MC1A l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l1 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l3 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {core diode unit, 10 uA, 2 units in parallel (m=2)} -40 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1200 0 0 {name=MC2A l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 -1230 0 0 {name=l9 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 620 -1170 0 0 {name=l10 sig_type=std_logic lab=CGMS}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l11 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {four times the diode, K = 4, 8 units in parallel (m=8)} 560 -1155 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 320 -970 0 0 {name=l50 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l51 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {matches MC3, into core diode} 260 -955 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l59 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 920 -1000 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {clears START once running} 860 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l61 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l63 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {kicks core out of zero} 1160 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -1000 0 0 {name=CVBN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -1030 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1500 -970 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {VBN line decoupling, slew limited} 1460 -955 0 0 0.2 0.2 {}
T {VBN line driver} -40 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MC5A l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l1001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l1002 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l1003 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l1004 sig_type=std_logic lab=VDD}
T {matches MC4, feeds VBN line, 2 units in parallel (m=2)} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MC6A l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l1009 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l1010 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l1011 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l1012 sig_type=std_logic lab=VSS}
T {VBN diode unit, 10 uA, 4 units in parallel (m=4)} 560 1445 0 0 0.2 0.2 {}
