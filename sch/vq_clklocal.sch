v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CLKT}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=LCKB}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=RSTB}
C {devices/iopin.sym} -400 -400 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNL l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {ends tracking on the CLKT rise} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {starts tracking on the CLKT fall} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNR1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=DELAYED}
C {devices/lab_pin.sym} 20 290 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {long L sets reset width} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 290 0 0 {name=l30 sig_type=std_logic lab=DELAYED}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {rearms the reset within regeneration} 260 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MNRA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 620 290 0 0 {name=l34 sig_type=std_logic lab=NANDMID}
C {devices/lab_pin.sym} 580 260 0 0 {name=l35 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {reset NAND, series pull-down} 560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNRB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 sig_type=std_logic lab=NANDMID}
C {devices/lab_pin.sym} 920 290 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 260 0 0 {name=l39 sig_type=std_logic lab=DELAYED}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {reset NAND, series pull-down} 860 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPRA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l42 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l43 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {reset NAND pull-up} 1160 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MPRB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l46 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l47 sig_type=std_logic lab=DELAYED}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {reset NAND pull-up} 1460 305 0 0 0.2 0.2 {}
