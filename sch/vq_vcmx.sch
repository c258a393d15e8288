v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1400 0 0 {name=p1 lab=CMREF}
C {devices/ipin.sym} -400 -1360 0 0 {name=p2 lab=CGMN}
C {devices/ipin.sym} -400 -1320 0 0 {name=p3 lab=CGMX}
C {devices/opin.sym} -400 -1280 0 0 {name=p4 lab=VCMX}
C {devices/iopin.sym} -400 -1240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -1200 0 0 {name=p6 lab=VSS}
T {VCMX buffer} -40 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MX1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l1 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l2 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail, six constant-gm units, about 60 uA at tt:
the 5 pF must slew to 0.8 V before the refresh starts} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MX2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l5 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l6 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MX7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l9 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l10 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MX8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l92 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l93 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MX9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l96 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l97 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MX10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l100 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l101 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MX3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l13 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l14 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l15 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {input pair, 8u/1u for gm and
low offset} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MX4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l17 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l18 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l19 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {feedback side: the loop
breaks at this gate (VCMX)} 1160 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MX5 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l22 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l23 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {mirror diode, 16u/1u: low Vsg keeps
MX3 saturated at 1.08 V, -40 C} 1460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MX6 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l26 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l27 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {matches MX5} 1760 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CVCMX model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l90 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {decoupling, 5 pF: thirty VCMX switches draw about 2.8 fC each
as PH1 opens and return it as PH1 closes (85 fC in all), so VCMX
steps by 15 to 18 mV at each PH1 edge at slow (about 20 mV
peak to peak). The buffer (2 to 7 MHz) only restores the average} 2060 1245 0 0 0.2 0.2 {}
