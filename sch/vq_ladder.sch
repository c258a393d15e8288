v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=FAR}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSEG w=4u l=2.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=FAR}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=TAP}
T {one LSB segment, about 0.15 k and 0.25 mA a string; 1.6u drew 0.08 mW more, 2.4u let the thresholds follow the input history at slow} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CTAP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tap decoupling, 0.15 pF holds the tap} 260 45 0 0 0.2 0.2 {}
