v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 0 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} -800 40 0 0 {name=p2 lab=VINM}
C {devices/iopin.sym} -800 80 0 0 {name=p3 lab=UPREV}
C {devices/iopin.sym} -800 120 0 0 {name=p4 lab=UTAP}
C {devices/iopin.sym} -800 160 0 0 {name=p5 lab=DPREV}
C {devices/iopin.sym} -800 200 0 0 {name=p6 lab=DTAP}
C {devices/ipin.sym} -800 240 0 0 {name=p7 lab=T0}
C {devices/ipin.sym} -800 280 0 0 {name=p8 lab=T1}
C {devices/ipin.sym} -800 320 0 0 {name=p9 lab=T2}
C {devices/ipin.sym} -800 360 0 0 {name=p10 lab=T3}
C {devices/ipin.sym} -800 400 0 0 {name=p11 lab=CLKT}
C {devices/ipin.sym} -800 440 0 0 {name=p12 lab=CLKC}
C {devices/ipin.sym} -800 480 0 0 {name=p13 lab=PH1T}
C {devices/ipin.sym} -800 520 0 0 {name=p14 lab=PH1C}
C {devices/ipin.sym} -800 560 0 0 {name=p15 lab=PH2T}
C {devices/ipin.sym} -800 600 0 0 {name=p16 lab=PH2C}
C {devices/ipin.sym} -800 640 0 0 {name=p17 lab=VBN}
C {devices/ipin.sym} -800 680 0 0 {name=p18 lab=VBPA}
C {devices/ipin.sym} -800 720 0 0 {name=p19 lab=VBL}
C {devices/ipin.sym} -800 760 0 0 {name=p20 lab=VBT}
C {devices/ipin.sym} -800 800 0 0 {name=p21 lab=VCMX}
C {devices/opin.sym} -800 840 0 0 {name=p22 lab=D}
C {devices/iopin.sym} -800 880 0 0 {name=p23 lab=VDD}
C {devices/iopin.sym} -800 920 0 0 {name=p24 lab=VSS}
C {vq_ladder.sym} 0 -800 0 0 {name=XLU}
C {devices/lab_pin.sym} -120 -800 0 0 {name=l25 sig_type=std_logic lab=UPREV}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l26 sig_type=std_logic lab=UTAP}
C {devices/lab_pin.sym} 0 -660 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {up string segment, tap i+1} -100 -630 0 0 0.2 0.2 {}
C {vq_ladder.sym} 400 -800 0 0 {name=XLD}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l28 sig_type=std_logic lab=DPREV}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l29 sig_type=std_logic lab=DTAP}
C {devices/lab_pin.sym} 400 -660 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {down string segment, tap i+1} 300 -630 0 0 0.2 0.2 {}
C {vq_subtractor.sym} 0 -400 0 0 {name=XSP}
C {devices/lab_pin.sym} -120 -490 0 0 {name=l31 sig_type=std_logic lab=VINP}
C {devices/lab_pin.sym} -120 -460 0 0 {name=l32 sig_type=std_logic lab=UTAP}
C {devices/lab_pin.sym} -120 -430 0 0 {name=l33 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l34 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l35 sig_type=std_logic lab=PH1T}
C {devices/lab_pin.sym} -120 -370 0 0 {name=l36 sig_type=std_logic lab=PH1C}
C {devices/lab_pin.sym} -120 -340 0 0 {name=l37 sig_type=std_logic lab=PH2T}
C {devices/lab_pin.sym} -120 -310 0 0 {name=l38 sig_type=std_logic lab=PH2C}
C {devices/lab_pin.sym} 0 -540 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {input side, up tap} -100 -230 0 0 0.2 0.2 {}
C {vq_subtractor.sym} 0 0 0 0 {name=XSM}
C {devices/lab_pin.sym} -120 -90 0 0 {name=l41 sig_type=std_logic lab=VINM}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l42 sig_type=std_logic lab=DTAP}
C {devices/lab_pin.sym} -120 -30 0 0 {name=l43 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 120 0 0 1 {name=l44 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} -120 0 0 0 {name=l45 sig_type=std_logic lab=PH1T}
C {devices/lab_pin.sym} -120 30 0 0 {name=l46 sig_type=std_logic lab=PH1C}
C {devices/lab_pin.sym} -120 60 0 0 {name=l47 sig_type=std_logic lab=PH2T}
C {devices/lab_pin.sym} -120 90 0 0 {name=l48 sig_type=std_logic lab=PH2C}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 140 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {input side, down tap} -100 170 0 0 0.2 0.2 {}
C {vq_preamp.sym} 400 -200 0 0 {name=XPRE}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l51 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l52 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l53 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l54 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l56 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l56a sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 400 -310 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {vq_trimdac.sym} 400 200 0 0 {name=XTRIM}
C {devices/lab_pin.sym} 280 140 0 0 {name=l59 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 280 170 0 0 {name=l60 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l61 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 280 230 0 0 {name=l62 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 520 200 0 1 {name=l63 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 520 230 0 1 {name=l64 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 280 260 0 0 {name=l65 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 400 60 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 340 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {vq_latch.sym} 800 -200 0 0 {name=XLAT}
C {devices/lab_pin.sym} 680 -275 0 0 {name=l68 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 680 -245 0 0 {name=l69 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 680 -215 0 0 {name=l70 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 680 -185 0 0 {name=l71 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 680 -155 0 0 {name=l72 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 680 -125 0 0 {name=l73 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 920 -215 0 1 {name=l74 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 920 -185 0 1 {name=l75 sig_type=std_logic lab=LM}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 30 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {vq_c2c.sym} 1200 -200 0 0 {name=XC2C}
C {devices/lab_pin.sym} 1080 -290 0 0 {name=l78 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l79 sig_type=std_logic lab=LM}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l80 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l83 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1200 -340 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {vq_clklocal.sym} 1200 200 0 0 {name=XCLK}
C {devices/lab_pin.sym} 1080 110 0 0 {name=l86 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l89 sig_type=std_logic lab=LCKB}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l90 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 340 0 1 {name=l94 sig_type=std_logic lab=VSS}
