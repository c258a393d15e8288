v {xschem version=3.4.4 file_version=1.2}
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
C {devices/lab_pin.sym} 20 1170 0 0 {name=l329 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l331 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MX2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l333 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l335 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l336 sig_type=std_logic lab=VSS}
T {second tail unit, 20 uA} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MX3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l337 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l338 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l339 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l340 sig_type=std_logic lab=VSS}
T {input pair, low offset} 560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MX4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l341 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l342 sig_type=std_logic lab=XTAIL}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l343 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {unity feedback side} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MX5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l345 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l346 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l347 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l348 sig_type=std_logic lab=VDD}
T {load diode} 1160 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MX6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l349 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l350 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l351 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l352 sig_type=std_logic lab=VDD}
T {matches MX5} 1460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CVCMX model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l353 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l354 sig_type=std_logic lab=VSS}
T {bucket charge reservoir, slew limited} 1760 1245 0 0 0.2 0.2 {}
