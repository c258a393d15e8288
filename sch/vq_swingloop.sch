v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1400 0 0 {name=p1 lab=TGATE}
C {devices/ipin.sym} -400 -1360 0 0 {name=p2 lab=CGMX}
C {devices/opin.sym} -400 -1320 0 0 {name=p3 lab=VBL}
C {devices/iopin.sym} -400 -1280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -1240 0 0 {name=p5 lab=VSS}
T {latch replica at quarter scale: one output at full current} -40 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RR1 w=0.5u l=6.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l76 sig_type=std_logic lab=REP1}
T {latch load unit, 3.5 k} -40 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=RR2 w=0.5u l=6.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l77 sig_type=std_logic lab=REP1}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l78 sig_type=std_logic lab=REP2}
T {latch load unit, 3.5 k} 260 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=RR3 w=0.5u l=6.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l79 sig_type=std_logic lab=REP2}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l80 sig_type=std_logic lab=REP3}
T {latch load unit, 3.5 k} 560 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -600 0 0 {name=RR4 w=0.5u l=6.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l81 sig_type=std_logic lab=REP3}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l82 sig_type=std_logic lab=REP}
T {latch load unit, 3.5 k} 860 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l83 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l84 sig_type=std_logic lab=REPT}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {always on, quarter clock switch} 1160 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MR2A l=0.5u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l87 sig_type=std_logic lab=REPT}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l89 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {latch tail unit, seven of 28, 7 units in parallel (m=7)} 1460 -555 0 0 0.2 0.2 {}
T {swing reference VDD - 0.70 V: 16 uA of trim current into 21 units, the latch at its 3.55 mW} -40 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MW1A l=2u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l108 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l109 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {trim current unit, 1.6 uA, 5 units in parallel (m=5)} -40 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MW2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l127 sig_type=std_logic lab=SWMB}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l129 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {long mirror unit, 8 uA} 1460 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MW3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l131 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l132 sig_type=std_logic lab=SWMB}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l133 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {cascode, sets MW2 drain} 1760 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MW4A l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l135 sig_type=std_logic lab=SWOA}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l137 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {matches MW2, 8 uA} 2060 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MW4B l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l139 sig_type=std_logic lab=SWOB}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l141 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {matches MW2, 8 uA} 2360 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -400 0 0 {name=MW5A l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 2720 -430 0 0 {name=l143 sig_type=std_logic lab=SWREF}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l144 sig_type=std_logic lab=SWOA}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l145 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 2720 -400 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {cascode, SWREF follows VDD} 2660 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -400 0 0 {name=MW5B l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 3020 -430 0 0 {name=l147 sig_type=std_logic lab=SWREF}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=l148 sig_type=std_logic lab=SWOB}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l149 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 3020 -400 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {cascode, SWREF follows VDD} 2960 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -400 0 0 {name=CSWR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=l151 sig_type=std_logic lab=SWREF}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {holds reference to VDD} 3260 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RW1 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l154 sig_type=std_logic lab=SWR1}
T {matches trim resistor unit} -40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RW2 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l155 sig_type=std_logic lab=SWR1}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l156 sig_type=std_logic lab=SWR2}
T {matches trim resistor unit} 260 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RW3 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l157 sig_type=std_logic lab=SWR2}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l158 sig_type=std_logic lab=SWR3}
T {matches trim resistor unit} 560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=RW4 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l159 sig_type=std_logic lab=SWR3}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l160 sig_type=std_logic lab=SWR4}
T {matches trim resistor unit} 860 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RW5 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l161 sig_type=std_logic lab=SWR4}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l162 sig_type=std_logic lab=SWR5}
T {matches trim resistor unit} 1160 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=RW6 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l163 sig_type=std_logic lab=SWR5}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l164 sig_type=std_logic lab=SWR6}
T {matches trim resistor unit} 1460 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RW7 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l165 sig_type=std_logic lab=SWR6}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l166 sig_type=std_logic lab=SWR7}
T {matches trim resistor unit} 1760 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -200 0 0 {name=RW8 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l167 sig_type=std_logic lab=SWR7}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l168 sig_type=std_logic lab=SWR8}
T {matches trim resistor unit} 2060 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -200 0 0 {name=RW9 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l169 sig_type=std_logic lab=SWR8}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l170 sig_type=std_logic lab=SWR9}
T {matches trim resistor unit} 2360 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -200 0 0 {name=RW10 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l171 sig_type=std_logic lab=SWR9}
C {devices/lab_pin.sym} 2700 -170 0 0 {name=l172 sig_type=std_logic lab=SWR10}
T {matches trim resistor unit} 2660 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -200 0 0 {name=RW11 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l173 sig_type=std_logic lab=SWR10}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l174 sig_type=std_logic lab=SWR11}
T {matches trim resistor unit} 2960 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -200 0 0 {name=RW12 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -230 0 0 {name=l175 sig_type=std_logic lab=SWR11}
C {devices/lab_pin.sym} 3300 -170 0 0 {name=l176 sig_type=std_logic lab=SWR12}
T {matches trim resistor unit} 3260 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RW13 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l177 sig_type=std_logic lab=SWR12}
C {devices/lab_pin.sym} 0 30 0 0 {name=l178 sig_type=std_logic lab=SWR13}
T {matches trim resistor unit} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RW14 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l179 sig_type=std_logic lab=SWR13}
C {devices/lab_pin.sym} 300 30 0 0 {name=l180 sig_type=std_logic lab=SWR14}
T {matches trim resistor unit} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RW15 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l181 sig_type=std_logic lab=SWR14}
C {devices/lab_pin.sym} 600 30 0 0 {name=l182 sig_type=std_logic lab=SWR15}
T {matches trim resistor unit} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RW16 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l183 sig_type=std_logic lab=SWR15}
C {devices/lab_pin.sym} 900 30 0 0 {name=l184 sig_type=std_logic lab=SWR16}
T {matches trim resistor unit} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RW17 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l185 sig_type=std_logic lab=SWR16}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l186 sig_type=std_logic lab=SWR17}
T {matches trim resistor unit} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RW18 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l187 sig_type=std_logic lab=SWR17}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l188 sig_type=std_logic lab=SWR18}
T {matches trim resistor unit} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RW19 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l189 sig_type=std_logic lab=SWR18}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l190 sig_type=std_logic lab=SWR19}
T {matches trim resistor unit} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RW20 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l191 sig_type=std_logic lab=SWR19}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l192 sig_type=std_logic lab=SWR20}
T {matches trim resistor unit} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RW21 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l193 sig_type=std_logic lab=SWR20}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l194 sig_type=std_logic lab=SWREF}
T {matches trim resistor unit} 2360 45 0 0 0.2 0.2 {}
T {swing loop amplifier} -40 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MO1 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {devices/lab_pin.sym} 20 170 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l196 sig_type=std_logic lab=OTAIL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l197 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 20 200 0 0 {name=l198 sig_type=std_logic lab=VDD}
T {tail, 30 uA, VBL slew rate} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MO2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 320 170 0 0 {name=l199 sig_type=std_logic lab=OTAIL}
C {devices/lab_pin.sym} 320 230 0 0 {name=l200 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 280 200 0 0 {name=l201 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 320 200 0 0 {name=l202 sig_type=std_logic lab=OTAIL}
T {input pair, well on source, headroom} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MO3 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 620 170 0 0 {name=l203 sig_type=std_logic lab=OTAIL}
C {devices/lab_pin.sym} 620 230 0 0 {name=l204 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 580 200 0 0 {name=l205 sig_type=std_logic lab=SWREF}
C {devices/lab_pin.sym} 620 200 0 0 {name=l206 sig_type=std_logic lab=OTAIL}
T {matches MO2} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MO4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 170 0 0 {name=l207 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 920 230 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l209 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 920 200 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {mirror load diode} 860 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MO5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l211 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l213 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {matches MO4, drives VBL} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CVBL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l215 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {dominant pole of swing loop} 1460 245 0 0 0.2 0.2 {}
