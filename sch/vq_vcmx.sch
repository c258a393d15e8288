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
T {tail, two constant-gm units (about 20 uA at tt,
12 uA at slow): sets gm of the pair, so the
Miller capacitor and the unity-gain frequency} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MX2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l5 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l6 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {second tail unit} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MX3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l9 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l10 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l11 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input pair, 8u/1u for offset;
this side drives the gain node} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MX4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l13 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l14 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l15 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {feedback side: the loop
breaks at this gate (VCMX)} 1160 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MX5 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l18 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l19 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror diode at the output devices' current
density, so XG rests at XA with no
systematic offset} 1460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MX6 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l22 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l23 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {matches MX5} 1760 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MO1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l26 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l27 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {output, three MX5 units (about 36 uA at tt):
XG can fall to XTAIL, so the source current
rises only when VCMX falls, to about 130 uA
within 10 mV at slow. Short L keeps it
saturated at 0.28 V of drop (1.08 V)} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MO2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l30 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l31 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MO3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l34 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l35 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l37 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l38 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {sink, three constant-gm units: the
refresh draws current from VCMX, so the
sink only sets the quiescent point} 860 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l41 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l42 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l45 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l46 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RZ w=0.5u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l49 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l50 sig_type=std_logic lab=XZ}
T {nulling resistor, about 8 kohm: puts the
zero near the output pole with the thirty
buckets on VCMX (PH1)} -40 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=CC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l51 sig_type=std_logic lab=XZ}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l52 sig_type=std_logic lab=VCMX}
T {Miller capacitor, 2 pF, bottom plate on VCMX;
56 deg at slow with the thirty buckets on
VCMX (PH1), 68 deg without} 260 2045 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2000 0 0 {name=CWG m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l53 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {XG: about 40 um to the
output gates} 560 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CVCMX model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l55 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {decoupling, 10 pF: thirty VCMX switches draw about 2.8 fC each
as PH1 opens and return it as PH1 closes (85 fC in all), which the
buffer (5 to 17 MHz) cannot follow. 5 pF left 17 mV of ripple a
refresh at slow, 10 pF about 10 mV} 2060 1245 0 0 0.2 0.2 {}
