v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CGMN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=CGMX}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VCMX}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VBPA}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MLDB0 l=0.16u w=1.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.391p ad=0.391p ps=2.98u pd=2.98u}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {replica load B, 0.75 I per load, 4 units in parallel (m=4)} -40 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MIDB0 l=0.2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l17 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l18 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l19 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {half-circuit copy on VCMX, 2 units in parallel (m=2)} 1160 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MTDB0 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l25 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {tail unit, same density as the preamp, 4 units in parallel (m=4)} 1760 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MIM0 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l41 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l42 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l43 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {half-circuit copy on VCMX} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MTM0 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l45 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {tail unit, same density as the preamp, 2 units in parallel (m=2)} 860 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MLDA0 l=0.16u w=1.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.391p ad=0.391p ps=2.98u pd=2.98u}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l54 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l55 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {replica load A, 1.25 I per load, 4 units in parallel (m=4)} 1460 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIDA0 l=0.2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l69 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 320 30 0 0 {name=l70 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l71 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 320 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {half-circuit copy on VCMX, 5 units in parallel (m=5)} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTDA0 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l89 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l91 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {tail unit, same density as the preamp, 10 units in parallel (m=10)} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RK1 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l129 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 0 630 0 0 {name=l130 sig_type=std_logic lab=RK1}
T {Rk unit, Rc rppd, 3.67 units give gm x 2Rk of 3.1 to 3.9 with the 4u pair} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RK2 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l131 sig_type=std_logic lab=RK1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l132 sig_type=std_logic lab=RK2}
T {Rk unit, Rc rppd, 3.67 units give gm x 2Rk of 3.1 to 3.9 with the 4u pair} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RK3 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l133 sig_type=std_logic lab=RK2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l134 sig_type=std_logic lab=RK3}
T {Rk unit, Rc rppd, 3.67 units give gm x 2Rk of 3.1 to 3.9 with the 4u pair} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RK5 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l137 sig_type=std_logic lab=RK3}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l138 sig_type=std_logic lab=M}
T {Rk unit, Rc rppd, 3.67 units give gm x 2Rk of 3.1 to 3.9 with the 4u pair} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RK6 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l139 sig_type=std_logic lab=RK3}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l140 sig_type=std_logic lab=RP1}
T {Rk unit, Rc rppd, 3.67 units give gm x 2Rk of 3.1 to 3.9 with the 4u pair} 1460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RK7 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l141 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l142 sig_type=std_logic lab=M}
T {Rk unit, Rc rppd, 3.67 units give gm x 2Rk of 3.1 to 3.9 with the 4u pair} 1760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MOT l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 870 0 0 {name=l149 sig_type=std_logic lab=OTS}
C {devices/lab_pin.sym} 620 930 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 900 0 0 {name=l151 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 900 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {amplifier tail, one VBN unit: slew into the Miller capacitor} 560 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MO1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 870 0 0 {name=l153 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 920 930 0 0 {name=l154 sig_type=std_logic lab=OS1}
C {devices/lab_pin.sym} 880 900 0 0 {name=l155 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 920 900 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {pair, inputs near VDD - 0.2 V} 860 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MO2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l157 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l158 sig_type=std_logic lab=OS2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l159 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {pair, inputs near VDD - 0.2 V} 1160 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MO3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l162 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l163 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {wide mirror keeps the pair saturated} 1460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MO4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l166 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l167 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {wide mirror keeps the pair saturated} 1760 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MCS l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l170 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l171 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {output stage, VBPA from 0 to VDD} 2060 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MPS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l173 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l175 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {output sink, one VBN unit: MCS keeps its range at slow} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l177 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l178 sig_type=std_logic lab=CZ}
T {Miller cap, crossover near 15 MHz} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RZ w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l179 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l180 sig_type=std_logic lab=VBPA}
T {above 1/gm of MCS: the zero lands near crossover} 560 1245 0 0 0.2 0.2 {}
T {start-up: VBPA held low until VBN is up} -40 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MSU1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l181 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} -40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MSU2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l185 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l187 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {clears SU once VBN runs the amplifier and the sinks} 260 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l189 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l191 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {loads fully on, so the loop starts on the triode side; the replicas' saturated side is a second stable state} 560 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=RD1 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l193 sig_type=std_logic lab=OS1}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l194 sig_type=std_logic lab=OTS}
T {degeneration: gm of a quarter unit at a full unit's slew} 860 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RD2 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l195 sig_type=std_logic lab=OS2}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l196 sig_type=std_logic lab=OTS}
T {matches RD1} 1160 1545 0 0 0.2 0.2 {}
T {recovery: the replicas' saturated side starves the amplifier, so a detector on DA turns MCS off and pulls VBPA low} -40 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MDT1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l700 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l701 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l702 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l703 sig_type=std_logic lab=VDD}
T {trips near 0.7 V at slow, 0.5 V at tt, DA sits 0.2 V higher} -40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MDT2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l704 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l705 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l706 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l707 sig_type=std_logic lab=VSS}
T {weak pull-down sets the high trip point} 260 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MDT3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l708 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l709 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l710 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l711 sig_type=std_logic lab=VDD}
T {inverter for the OA pull-up} 560 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MDT4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l712 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l713 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l714 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l715 sig_type=std_logic lab=VSS}
T {inverter for the OA pull-up} 860 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MDT5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l716 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l717 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l718 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l719 sig_type=std_logic lab=VDD}
T {OA high: MCS off, so the Miller cap starts from the safe side} 1160 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MDT6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l720 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l721 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l722 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l723 sig_type=std_logic lab=VSS}
T {loads fully on until DA is back in the amplifier range} 1460 1845 0 0 0.2 0.2 {}
