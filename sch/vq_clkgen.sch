v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=PH1}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=PH2}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=CLKT}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=CLKC}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=PH1T}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=PH1C}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=PH2T}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=PH2C}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCKG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {drives one slice in slice benches, the macro straps CLK to the spine} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPCKG l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {drives one slice in slice benches, the macro straps CLK to the spine} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNCKC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {holds the unused CLKC line low} 560 45 0 0 0.2 0.2 {}
T {refresh phase buffers: two stages to each line, fingered for drive at slow} -40 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNPH1A l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=17.4u pd=17.4u}
C {devices/lab_pin.sym} 20 270 0 0 {name=l201 sig_type=std_logic lab=PH1A}
C {devices/lab_pin.sym} 20 330 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l203 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {pin load about 40 fF} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPPH1A l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.7u pd=34.7u}
C {devices/lab_pin.sym} 320 330 0 0 {name=l205 sig_type=std_logic lab=PH1A}
C {devices/lab_pin.sym} 320 270 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l207 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {first stage} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNPH1T l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.7u pd=34.7u}
C {devices/lab_pin.sym} 620 270 0 0 {name=l209 sig_type=std_logic lab=PH1T}
C {devices/lab_pin.sym} 620 330 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l211 sig_type=std_logic lab=PH1A}
C {devices/lab_pin.sym} 620 300 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {true line, about 1.2 pF of switch gates and wire} 560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPPH1T l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.9p ad=10.9p ps=69.4u pd=69.4u}
C {devices/lab_pin.sym} 920 330 0 0 {name=l213 sig_type=std_logic lab=PH1T}
C {devices/lab_pin.sym} 920 270 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l215 sig_type=std_logic lab=PH1A}
C {devices/lab_pin.sym} 920 300 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {4 um fingers} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNPH1B l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=17.4u pd=17.4u}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l217 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l219 sig_type=std_logic lab=PH1A}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {third stage for the complement} 1160 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPPH1B l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.7u pd=34.7u}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l221 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l223 sig_type=std_logic lab=PH1A}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {matches the first stage} 1460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNPH1C l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.7u pd=34.7u}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l225 sig_type=std_logic lab=PH1C}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l227 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {complement line} 1760 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPPH1C l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.9p ad=10.9p ps=69.4u pd=69.4u}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l229 sig_type=std_logic lab=PH1C}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l231 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {matches the true line driver} 2060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNPH2A l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=17.4u pd=17.4u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l233 sig_type=std_logic lab=PH2A}
C {devices/lab_pin.sym} 20 630 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l235 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {pin load about 40 fF} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPPH2A l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.7u pd=34.7u}
C {devices/lab_pin.sym} 320 630 0 0 {name=l237 sig_type=std_logic lab=PH2A}
C {devices/lab_pin.sym} 320 570 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l239 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {first stage} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNPH2T l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.7u pd=34.7u}
C {devices/lab_pin.sym} 620 570 0 0 {name=l241 sig_type=std_logic lab=PH2T}
C {devices/lab_pin.sym} 620 630 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l243 sig_type=std_logic lab=PH2A}
C {devices/lab_pin.sym} 620 600 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {true line, about 1.2 pF of switch gates and wire} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPPH2T l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.9p ad=10.9p ps=69.4u pd=69.4u}
C {devices/lab_pin.sym} 920 630 0 0 {name=l245 sig_type=std_logic lab=PH2T}
C {devices/lab_pin.sym} 920 570 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l247 sig_type=std_logic lab=PH2A}
C {devices/lab_pin.sym} 920 600 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {4 um fingers} 860 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNPH2B l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=17.4u pd=17.4u}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l249 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l251 sig_type=std_logic lab=PH2A}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {third stage for the complement} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPPH2B l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.7u pd=34.7u}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l253 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l255 sig_type=std_logic lab=PH2A}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {matches the first stage} 1460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNPH2C l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=34.7u pd=34.7u}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l257 sig_type=std_logic lab=PH2C}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l259 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {complement line} 1760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPPH2C l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.9p ad=10.9p ps=69.4u pd=69.4u}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l261 sig_type=std_logic lab=PH2C}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l263 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {matches the true line driver} 2060 645 0 0 0.2 0.2 {}
