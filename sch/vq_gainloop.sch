v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1400 0 0 {name=p1 lab=CGMN}
C {devices/ipin.sym} -400 -1360 0 0 {name=p2 lab=CGMX}
C {devices/ipin.sym} -400 -1320 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 -1280 0 0 {name=p4 lab=VBPA}
C {devices/iopin.sym} -400 -1240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -1200 0 0 {name=p6 lab=VSS}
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
C {devices/lab_pin.sym} 280 -800 0 0 {name=l73 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {feeds 10 uA} 260 -755 0 0 0.2 0.2 {}
