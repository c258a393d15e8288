vq_slice tracking gain of the subtractor with the real preamplifier on X
* Slice 7 with its taps held, bias lines from bench diodes, clocks from
* sources. The input sits 20 mV above the threshold through thirty refreshes,
* then both sides step by 100 mV while PH1 is high, when X is isolated.
.param vcmx=0.78 tstep=122.5n
* The floating bucket and X nodes defeat gmin stepping at slow, -40 C; a
* 1 Tohm shunt on every node lets the operating point converge.
.option rshunt=1e12

* supply
vvdd vdd 0 {vdd}
vvss vss 0 0

* taps 7 and 8 of each string
vuprev uprev 0 0.5625
vutap utap 0 0.6
vdprev dprev 0 0.6375
vdtap dtap 0 0.6

* bias lines from diode-connected units
ibn vdd vbn 10u
xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibl vdd vbl 10u
xmbl vbl vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibpa vbpa vss 10u
xmbpa vbpa vbpa vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibt vdd vbt 0.8u
xmbt vbt vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vvcmx vcmx_src 0 {vcmx}
rvcmx vcmx_src vcmx 100

* clocks, 30 ps edges through 50 ohm
vclkt clkt_src 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
vclkc clkc_src 0 pulse({vdd} 0 0 30p 30p 470p 1n)
vph1t ph1t_src 0 pulse(0 {vdd} 2.35n 30p 30p 1.84n 4n)
vph1c ph1c_src 0 pulse({vdd} 0 2.35n 30p 30p 1.84n 4n)
vph2t ph2t_src 0 pulse(0 {vdd} 0.35n 30p 30p 1.84n 4n)
vph2c ph2c_src 0 pulse({vdd} 0 0.35n 30p 30p 1.84n 4n)
rclkt clkt_src clkt 50
rclkc clkc_src clkc 50
rph1t ph1t_src ph1t 50
rph1c ph1c_src ph1c 50
rph2t ph2t_src ph2t 50
rph2c ph2c_src ph2c 50

* input through 25 ohm
vinp inp_src 0 pwl(0 0.61 {tstep} 0.61 {tstep+30p} 0.71)
vinm inm_src 0 pwl(0 0.59 {tstep} 0.59 {tstep+30p} 0.49)
rinp inp_src vinp 25
rinm inm_src vinm 25

xdut vinp vinm uprev utap dprev dtap 0 0 0 vdd clkt clkc ph1t ph1c ph2t ph2c
+ vbn vbpa vbl vbt vcmx d vdd vss vq_slice
cd d 0 20f

.tran 20p 124.2n
.meas tran xp_before find v(xdut.xp) at={tstep-0.1n}
.meas tran xm_before find v(xdut.xm) at={tstep-0.1n}
.meas tran xp_after find v(xdut.xp) at={tstep+1.6n}
.meas tran xm_after find v(xdut.xm) at={tstep+1.6n}
.meas tran alpha_p param='(xp_after-xp_before)/0.1'
.meas tran alpha_m param='(xm_before-xm_after)/0.1'
* settled error: X difference against the ideal 20 mV
.meas tran settled_error_mv param='((xp_before-xm_before)-0.02)*1000'
.meas tran xcm_v param='(xp_before+xm_before)/2'
.end
