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
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MT6A l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l262 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l263 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 1460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MT6B l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l265 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l266 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l267 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l268 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 1760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MT6C l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l269 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l270 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l271 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 2060 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MT6D l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l273 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l274 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l275 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l276 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 2360 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=MT6E l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l278 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l279 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l280 sig_type=std_logic lab=VDD}
T {five units, 8 uA into RT} 2660 645 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MT7A l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l1025 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l1026 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1027 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l1028 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MT7B l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l1029 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l1030 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l1031 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l1032 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 260 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MT7C l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l1033 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l1034 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l1035 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l1036 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 560 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MT7D l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l1037 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l1038 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1039 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l1040 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 860 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MT7E l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l1041 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l1042 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l1043 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l1044 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 1160 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MT7F l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l1045 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l1046 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l1047 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l1048 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 1460 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MT7G l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l1049 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l1050 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l1051 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l1052 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 1760 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MT7H l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l1053 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l1054 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l1055 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l1056 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 2060 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MT7I l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l1057 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l1058 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l1059 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l1060 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 2360 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MT7J l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2720 1570 0 0 {name=l1061 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 1630 0 0 {name=l1062 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l1063 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 2720 1600 0 0 {name=l1064 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 2660 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=MT7K l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3020 1570 0 0 {name=l1065 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 1630 0 0 {name=l1066 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2980 1600 0 0 {name=l1067 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 3020 1600 0 0 {name=l1068 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 2960 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1600 0 0 {name=MT7L l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3320 1570 0 0 {name=l1069 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3320 1630 0 0 {name=l1070 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 3280 1600 0 0 {name=l1071 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 3320 1600 0 0 {name=l1072 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 3260 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1600 0 0 {name=MT7M l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3620 1570 0 0 {name=l1073 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 1630 0 0 {name=l1074 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l1075 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 3620 1600 0 0 {name=l1076 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 3560 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1600 0 0 {name=MT7N l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3920 1570 0 0 {name=l1077 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 1630 0 0 {name=l1078 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 3880 1600 0 0 {name=l1079 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 3920 1600 0 0 {name=l1080 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 3860 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1600 0 0 {name=MT7O l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4220 1570 0 0 {name=l1081 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4220 1630 0 0 {name=l1082 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=l1083 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 4220 1600 0 0 {name=l1084 sig_type=std_logic lab=VDD}
T {trim source unit, 1.6 uA} 4160 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MT8A l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l1085 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l1086 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l1087 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l1088 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} -40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MT8B l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l1089 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l1090 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l1091 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l1092 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 260 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MT8C l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l1093 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l1094 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l1095 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l1096 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 560 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MT8D l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l1097 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l1098 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l1099 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l1100 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 860 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MT8E l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l1101 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l1102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l1103 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l1104 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1160 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MT8F l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l1105 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l1106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l1107 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l1108 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1460 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MT8G l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l1109 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l1110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l1111 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l1112 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1760 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MT8H l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l1113 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l1114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l1115 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l1116 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2060 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MT8I l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l1117 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l1118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l1119 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l1120 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2360 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1800 0 0 {name=MT8J l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2720 1770 0 0 {name=l1121 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2720 1830 0 0 {name=l1122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l1123 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2720 1800 0 0 {name=l1124 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2660 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MT8K l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l1125 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l1126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l1127 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l1128 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} -40 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MT8L l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l1129 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l1130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l1131 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l1132 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 260 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MT8M l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l1133 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l1134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l1135 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l1136 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 560 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MT8N l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l1137 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l1138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l1139 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l1140 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 860 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MT8O l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l1141 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l1142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l1143 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l1144 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1160 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MT8P l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l1145 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=l1146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l1147 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l1148 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1460 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MT8Q l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l1149 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l1150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l1151 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l1152 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1760 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MT8R l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 1970 0 0 {name=l1153 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 2030 0 0 {name=l1154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l1155 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 2000 0 0 {name=l1156 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2060 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=MT8S l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l1157 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2420 2030 0 0 {name=l1158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l1159 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l1160 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2360 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2000 0 0 {name=MT8T l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2720 1970 0 0 {name=l1161 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2720 2030 0 0 {name=l1162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l1163 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2720 2000 0 0 {name=l1164 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2660 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MT8U l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l1165 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l1166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l1167 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l1168 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} -40 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MT8V l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l1169 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l1170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l1171 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l1172 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 260 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MT8W l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l1173 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l1174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l1175 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l1176 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 560 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MT8X l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l1177 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l1178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l1179 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l1180 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 860 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MT8Y l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l1181 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l1182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l1183 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l1184 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1160 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MT8Z l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l1185 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l1186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l1187 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l1188 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1460 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=MT8AA l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l1189 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l1190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l1191 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l1192 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 1760 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2200 0 0 {name=MT8AB l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l1193 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 2230 0 0 {name=l1194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l1195 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2120 2200 0 0 {name=l1196 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2060 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=MT8AC l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 2170 0 0 {name=l1197 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2420 2230 0 0 {name=l1198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 2200 0 0 {name=l1199 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2420 2200 0 0 {name=l1200 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2360 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2200 0 0 {name=MT8AD l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2720 2170 0 0 {name=l1201 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2720 2230 0 0 {name=l1202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l1203 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 2720 2200 0 0 {name=l1204 sig_type=std_logic lab=VSS}
T {VBT diode, trim unit, 0.8 uA} 2660 2245 0 0 0.2 0.2 {}
