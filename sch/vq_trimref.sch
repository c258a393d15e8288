v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1400 0 0 {name=p1 lab=VREFP}
C {devices/ipin.sym} -400 -1360 0 0 {name=p2 lab=VREFN}
C {devices/ipin.sym} -400 -1320 0 0 {name=p3 lab=CGMN}
C {devices/opin.sym} -400 -1280 0 0 {name=p4 lab=TGATE}
C {devices/opin.sym} -400 -1240 0 0 {name=p5 lab=CMREF}
C {devices/opin.sym} -400 -1200 0 0 {name=p6 lab=VBT}
C {devices/iopin.sym} -400 -1160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -1120 0 0 {name=p8 lab=VSS}
T {reference divider, taps at half and seven twelfths} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RD1 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l217 sig_type=std_logic lab=DIV1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l218 sig_type=std_logic lab=VREFN}
T {equal segment, ratio sets fraction} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RD2 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l219 sig_type=std_logic lab=DIV2}
C {devices/lab_pin.sym} 300 430 0 0 {name=l220 sig_type=std_logic lab=DIV1}
T {equal segment, ratio sets fraction} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RD3 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l221 sig_type=std_logic lab=DIV3}
C {devices/lab_pin.sym} 600 430 0 0 {name=l222 sig_type=std_logic lab=DIV2}
T {equal segment, ratio sets fraction} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RD4 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l223 sig_type=std_logic lab=DIV4}
C {devices/lab_pin.sym} 900 430 0 0 {name=l224 sig_type=std_logic lab=DIV3}
T {equal segment, ratio sets fraction} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RD5 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l225 sig_type=std_logic lab=DIV5}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l226 sig_type=std_logic lab=DIV4}
T {equal segment, ratio sets fraction} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RD6 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l227 sig_type=std_logic lab=TRIMREF}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l228 sig_type=std_logic lab=DIV5}
T {equal segment, ratio sets fraction} 1460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RD7 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l229 sig_type=std_logic lab=DIV7}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l230 sig_type=std_logic lab=TRIMREF}
T {equal segment, ratio sets fraction} 1760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RD8 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l231 sig_type=std_logic lab=DIV8}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l232 sig_type=std_logic lab=DIV7}
T {equal segment, ratio sets fraction} 2060 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RD9 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l233 sig_type=std_logic lab=DIV9}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l234 sig_type=std_logic lab=DIV8}
T {equal segment, ratio sets fraction} 2360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 400 0 0 {name=RD10 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l235 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l236 sig_type=std_logic lab=DIV9}
T {equal segment, ratio sets fraction} 2660 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=RD11 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l237 sig_type=std_logic lab=DIV11}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l238 sig_type=std_logic lab=CMREF}
T {equal segment, ratio sets fraction} 2960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 400 0 0 {name=RD12 w=0.5u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 370 0 0 {name=l239 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 3300 430 0 0 {name=l240 sig_type=std_logic lab=DIV11}
T {equal segment, ratio sets fraction} 3260 445 0 0 0.2 0.2 {}
T {trim reference} -40 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l241 sig_type=std_logic lab=TTAIL}
C {devices/lab_pin.sym} 20 630 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l243 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {tail unit, 10 uA} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 320 570 0 0 {name=l245 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 320 630 0 0 {name=l246 sig_type=std_logic lab=TTAIL}
C {devices/lab_pin.sym} 280 600 0 0 {name=l247 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 320 600 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {input pair, low offset} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MT3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 570 0 0 {name=l249 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 620 630 0 0 {name=l250 sig_type=std_logic lab=TTAIL}
C {devices/lab_pin.sym} 580 600 0 0 {name=l251 sig_type=std_logic lab=TRIMREF}
C {devices/lab_pin.sym} 620 600 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {matches MT2} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MT4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 570 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 630 0 0 {name=l254 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 880 600 0 0 {name=l255 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 920 600 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {load diode} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MT5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l258 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l259 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l260 sig_type=std_logic lab=VDD}
T {matches MT4} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MT6A l=2u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l262 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l263 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT, 5 units in parallel (m=5)} 1460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RT1 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l289 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 0 830 0 0 {name=l290 sig_type=std_logic lab=TR1}
T {trim resistor, matched unit} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RT2 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l291 sig_type=std_logic lab=TR1}
C {devices/lab_pin.sym} 300 830 0 0 {name=l292 sig_type=std_logic lab=TR2}
T {trim resistor, matched unit} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RT3 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l293 sig_type=std_logic lab=TR2}
C {devices/lab_pin.sym} 600 830 0 0 {name=l294 sig_type=std_logic lab=TR3}
T {trim resistor, matched unit} 560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RT4 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 770 0 0 {name=l295 sig_type=std_logic lab=TR3}
C {devices/lab_pin.sym} 900 830 0 0 {name=l296 sig_type=std_logic lab=TR4}
T {trim resistor, matched unit} 860 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RT5 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l297 sig_type=std_logic lab=TR4}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l298 sig_type=std_logic lab=TR5}
T {trim resistor, matched unit} 1160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RT6 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l299 sig_type=std_logic lab=TR5}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l300 sig_type=std_logic lab=TR6}
T {trim resistor, matched unit} 1460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RT7 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l301 sig_type=std_logic lab=TR6}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l302 sig_type=std_logic lab=TR7}
T {trim resistor, matched unit} 1760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RT8 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l303 sig_type=std_logic lab=TR7}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l304 sig_type=std_logic lab=TR8}
T {trim resistor, matched unit} 2060 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RT9 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l305 sig_type=std_logic lab=TR8}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l306 sig_type=std_logic lab=TR9}
T {trim resistor, matched unit} 2360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 800 0 0 {name=RT10 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 770 0 0 {name=l307 sig_type=std_logic lab=TR9}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l308 sig_type=std_logic lab=TR10}
T {trim resistor, matched unit} 2660 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=RT11 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 770 0 0 {name=l309 sig_type=std_logic lab=TR10}
C {devices/lab_pin.sym} 3000 830 0 0 {name=l310 sig_type=std_logic lab=TR11}
T {trim resistor, matched unit} 2960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 800 0 0 {name=RT12 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 770 0 0 {name=l311 sig_type=std_logic lab=TR11}
C {devices/lab_pin.sym} 3300 830 0 0 {name=l312 sig_type=std_logic lab=TR12}
T {trim resistor, matched unit} 3260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RT13 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l313 sig_type=std_logic lab=TR12}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l314 sig_type=std_logic lab=TR13}
T {trim resistor, matched unit} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RT14 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 970 0 0 {name=l315 sig_type=std_logic lab=TR13}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l316 sig_type=std_logic lab=TR14}
T {trim resistor, matched unit} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RT15 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l317 sig_type=std_logic lab=TR14}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l318 sig_type=std_logic lab=TR15}
T {trim resistor, matched unit} 560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=RT16 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 970 0 0 {name=l319 sig_type=std_logic lab=TR15}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l320 sig_type=std_logic lab=TR16}
T {trim resistor, matched unit} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RT17 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l321 sig_type=std_logic lab=TR16}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l322 sig_type=std_logic lab=TR17}
T {trim resistor, matched unit} 1160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=RT18 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l323 sig_type=std_logic lab=TR17}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l324 sig_type=std_logic lab=VREFN}
T {trim resistor, matched unit} 1460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CTG model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l325 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {trim loop pole, fast wake-up} 1760 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CVBT model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l327 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {small, VBT column gates decouple} 2060 1045 0 0 0.2 0.2 {}
T {VBT line, two trim units a source} -40 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MT7A l=2u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l1025 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l1026 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1027 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l1028 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA, 15 units in parallel (m=15)} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MT8A l=4u w=0.5u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l1085 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l1086 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l1087 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l1088 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA, 30 units in parallel (m=30)} -40 1845 0 0 0.2 0.2 {}
