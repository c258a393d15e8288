v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=VREFP}
C {devices/ipin.sym} -400 -1160 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} -400 -1120 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 -1080 0 0 {name=p4 lab=VBPA}
C {devices/opin.sym} -400 -1040 0 0 {name=p5 lab=VBL}
C {devices/opin.sym} -400 -1000 0 0 {name=p6 lab=VBT}
C {devices/opin.sym} -400 -960 0 0 {name=p7 lab=VCMX}
C {devices/iopin.sym} -400 -920 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -880 0 0 {name=p9 lab=VSS}
T {constant-gm reference with its start-up and the VBN line} -100 -400 0 0 0.3 0.3 {}
C {vq_biascore.sym} 0 0 0 0 {name=XCORE}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 140 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {preamplifier load bias VBPA} 500 -400 0 0 0.3 0.3 {}
C {vq_gainloop.sym} 600 0 0 0 {name=XGAIN}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l6 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 480 60 0 0 {name=l8a sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 720 0 0 1 {name=l9 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 140 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {latch swing loop on VBL} 1100 -400 0 0 0.3 0.3 {}
C {vq_swingloop.sym} 1200 0 0 0 {name=XSWING}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l12 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1080 10 0 0 {name=l13 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l14 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1200 -140 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 140 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {trim reference and VBT line} 1700 -400 0 0 0.3 0.3 {}
C {vq_trimref.sym} 1800 0 0 0 {name=XTRIM}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l18 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l19 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l20 sig_type=std_logic lab=TGATE}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l21 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l22 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1800 -140 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 140 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {VCMX buffer} 2300 -400 0 0 0.3 0.3 {}
C {vq_vcmx.sym} 2400 0 0 0 {name=XVCMX}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l25 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l26 sig_type=std_logic lab=CGMN}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l27 sig_type=std_logic lab=CGMX}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l28 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 2400 -140 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 140 0 0 {name=l30 sig_type=std_logic lab=VSS}
