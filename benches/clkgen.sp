vq_clkgen, vq_clklocal and vq_c2c at 1 GHz
.param vcm={vdd-0.15}
.param vin=5m
* latch tail unit current, about 0.7 V of swing in place of the swing loop
.param iunit=10u

* supplies, split for the current figures
vddgen vddgen 0 {vdd}
vddloc vddloc 0 {vdd}
vddc2c vddc2c 0 {vdd}
vddlat vddlat 0 {vdd}
vvss vss 0 0

* clock pins, 30 ps edges through 50 ohm
vclk clks 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
rclk clks clk 50
* refresh phases change 250 and 350 ps after a CLK edge, 100 ps apart
vph1 ph1s 0 pulse(0 {vdd} 1.235n 30p 30p 1.87n 4n)
vph2 ph2s 0 pulse(0 {vdd} 3.235n 30p 30p 1.87n 4n)
rph1 ph1s ph1 50
rph2 ph2s ph2 50

xgen clk ph1 ph2 clkt_d clkc_d ph1t ph1c ph2t ph2c vddgen vss vq_clkgen

* phase lines: fifteen subtractor gate pairs and 1 mm of wire
cph1t ph1t 0 350f
cph1c ph1c 0 350f
cph2t ph2t 0 350f
cph2c ph2c 0 350f

* spines: 1 mm of Metal3, 1 um wide, 0.088 ohm/sq and 0.2 fF/um, one section a slice
rclkt0 clkt_d clkt0 5.9
cclkt0 clkt0 0 13.3f
rclkt1 clkt0 clkt1 5.9
cclkt1 clkt1 0 13.3f
rclkt2 clkt1 clkt2 5.9
cclkt2 clkt2 0 13.3f
rclkt3 clkt2 clkt3 5.9
cclkt3 clkt3 0 13.3f
rclkt4 clkt3 clkt4 5.9
cclkt4 clkt4 0 13.3f
rclkt5 clkt4 clkt5 5.9
cclkt5 clkt5 0 13.3f
rclkt6 clkt5 clkt6 5.9
cclkt6 clkt6 0 13.3f
rclkt7 clkt6 clkt7 5.9
cclkt7 clkt7 0 13.3f
rclkt8 clkt7 clkt8 5.9
cclkt8 clkt8 0 13.3f
rclkt9 clkt8 clkt9 5.9
cclkt9 clkt9 0 13.3f
rclkt10 clkt9 clkt10 5.9
cclkt10 clkt10 0 13.3f
rclkt11 clkt10 clkt11 5.9
cclkt11 clkt11 0 13.3f
rclkt12 clkt11 clkt12 5.9
cclkt12 clkt12 0 13.3f
rclkt13 clkt12 clkt13 5.9
cclkt13 clkt13 0 13.3f
rclkt14 clkt13 clkt14 5.9
cclkt14 clkt14 0 13.3f
rclkc0 clkc_d clkc0 5.9
cclkc0 clkc0 0 13.3f
rclkc1 clkc0 clkc1 5.9
cclkc1 clkc1 0 13.3f
rclkc2 clkc1 clkc2 5.9
cclkc2 clkc2 0 13.3f
rclkc3 clkc2 clkc3 5.9
cclkc3 clkc3 0 13.3f
rclkc4 clkc3 clkc4 5.9
cclkc4 clkc4 0 13.3f
rclkc5 clkc4 clkc5 5.9
cclkc5 clkc5 0 13.3f
rclkc6 clkc5 clkc6 5.9
cclkc6 clkc6 0 13.3f
rclkc7 clkc6 clkc7 5.9
cclkc7 clkc7 0 13.3f
rclkc8 clkc7 clkc8 5.9
cclkc8 clkc8 0 13.3f
rclkc9 clkc8 clkc9 5.9
cclkc9 clkc9 0 13.3f
rclkc10 clkc9 clkc10 5.9
cclkc10 clkc10 0 13.3f
rclkc11 clkc10 clkc11 5.9
cclkc11 clkc11 0 13.3f
rclkc12 clkc11 clkc12 5.9
cclkc12 clkc12 0 13.3f
rclkc13 clkc12 clkc13 5.9
cclkc13 clkc13 0 13.3f
rclkc14 clkc13 clkc14 5.9
cclkc14 clkc14 0 13.3f

* slices 0 to 13: latch switch and converter clock gates as capacitors
xloc0 clkt0 clkc0 lck0 lckb0 rstb0 ckd0 ckdb0 vddloc vss vq_clklocal
clck0 lck0 0 6f
clckb0 lckb0 0 6f
crstb0 rstb0 0 2f
cckd0 ckd0 0 2f
cckdb0 ckdb0 0 2f
xloc1 clkt1 clkc1 lck1 lckb1 rstb1 ckd1 ckdb1 vddloc vss vq_clklocal
clck1 lck1 0 6f
clckb1 lckb1 0 6f
crstb1 rstb1 0 2f
cckd1 ckd1 0 2f
cckdb1 ckdb1 0 2f
xloc2 clkt2 clkc2 lck2 lckb2 rstb2 ckd2 ckdb2 vddloc vss vq_clklocal
clck2 lck2 0 6f
clckb2 lckb2 0 6f
crstb2 rstb2 0 2f
cckd2 ckd2 0 2f
cckdb2 ckdb2 0 2f
xloc3 clkt3 clkc3 lck3 lckb3 rstb3 ckd3 ckdb3 vddloc vss vq_clklocal
clck3 lck3 0 6f
clckb3 lckb3 0 6f
crstb3 rstb3 0 2f
cckd3 ckd3 0 2f
cckdb3 ckdb3 0 2f
xloc4 clkt4 clkc4 lck4 lckb4 rstb4 ckd4 ckdb4 vddloc vss vq_clklocal
clck4 lck4 0 6f
clckb4 lckb4 0 6f
crstb4 rstb4 0 2f
cckd4 ckd4 0 2f
cckdb4 ckdb4 0 2f
xloc5 clkt5 clkc5 lck5 lckb5 rstb5 ckd5 ckdb5 vddloc vss vq_clklocal
clck5 lck5 0 6f
clckb5 lckb5 0 6f
crstb5 rstb5 0 2f
cckd5 ckd5 0 2f
cckdb5 ckdb5 0 2f
xloc6 clkt6 clkc6 lck6 lckb6 rstb6 ckd6 ckdb6 vddloc vss vq_clklocal
clck6 lck6 0 6f
clckb6 lckb6 0 6f
crstb6 rstb6 0 2f
cckd6 ckd6 0 2f
cckdb6 ckdb6 0 2f
xloc7 clkt7 clkc7 lck7 lckb7 rstb7 ckd7 ckdb7 vddloc vss vq_clklocal
clck7 lck7 0 6f
clckb7 lckb7 0 6f
crstb7 rstb7 0 2f
cckd7 ckd7 0 2f
cckdb7 ckdb7 0 2f
xloc8 clkt8 clkc8 lck8 lckb8 rstb8 ckd8 ckdb8 vddloc vss vq_clklocal
clck8 lck8 0 6f
clckb8 lckb8 0 6f
crstb8 rstb8 0 2f
cckd8 ckd8 0 2f
cckdb8 ckdb8 0 2f
xloc9 clkt9 clkc9 lck9 lckb9 rstb9 ckd9 ckdb9 vddloc vss vq_clklocal
clck9 lck9 0 6f
clckb9 lckb9 0 6f
crstb9 rstb9 0 2f
cckd9 ckd9 0 2f
cckdb9 ckdb9 0 2f
xloc10 clkt10 clkc10 lck10 lckb10 rstb10 ckd10 ckdb10 vddloc vss vq_clklocal
clck10 lck10 0 6f
clckb10 lckb10 0 6f
crstb10 rstb10 0 2f
cckd10 ckd10 0 2f
cckdb10 ckdb10 0 2f
xloc11 clkt11 clkc11 lck11 lckb11 rstb11 ckd11 ckdb11 vddloc vss vq_clklocal
clck11 lck11 0 6f
clckb11 lckb11 0 6f
crstb11 rstb11 0 2f
cckd11 ckd11 0 2f
cckdb11 ckdb11 0 2f
xloc12 clkt12 clkc12 lck12 lckb12 rstb12 ckd12 ckdb12 vddloc vss vq_clklocal
clck12 lck12 0 6f
clckb12 lckb12 0 6f
crstb12 rstb12 0 2f
cckd12 ckd12 0 2f
cckdb12 ckdb12 0 2f
xloc13 clkt13 clkc13 lck13 lckb13 rstb13 ckd13 ckdb13 vddloc vss vq_clklocal
clck13 lck13 0 6f
clckb13 lckb13 0 6f
crstb13 rstb13 0 2f
cckd13 ckd13 0 2f
cckdb13 ckdb13 0 2f

* slice 14, far end: real latch and converter
xloc14 clkt14 clkc14 lck14 lckb14 rstb14 ckd14 ckdb14 vddloc vss vq_clklocal
ibias vddlat vbn 10u
xmbias vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ilat vddlat vbl {iunit}
xmlat vbl vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input difference flips at each fall of CLK, positive before even edges
vinp inps 0 pulse({vcm-vin/2} {vcm+vin/2} 1.52n 30p 30p 970p 2n)
vinm inms 0 pulse({vcm+vin/2} {vcm-vin/2} 1.52n 30p 30p 970p 2n)
rinp inps inp 2k
rinm inms inm 2k
xlat inp inm lck14 lckb14 rstb14 vbl outp outm vddlat vss vq_latch
xc2c outp outm ckd14 ckdb14 vbn d vddc2c vss vq_c2c
cd d 0 20f

.tran 1p 12.2n

* splitter skew at the drivers, both edges
.meas tran skew_r trig v(clkt_d) val={vdd/2} rise=1 td=6n targ v(clkc_d) val={vdd/2} fall=1 td=6n
.meas tran skew_f trig v(clkt_d) val={vdd/2} fall=1 td=6n targ v(clkc_d) val={vdd/2} rise=1 td=6n
.meas tran skew_ps param='max(abs(skew_r), abs(skew_f))*1e12'

* far slice clocks
.meas tran t_lck trig v(clk) val={vdd/2} rise=1 td=6n targ v(lck14) val={vdd/2} rise=1 td=6n
.meas tran clk_to_lck_ps param='t_lck*1e12'
.meas tran t_reset trig v(rstb14) val={vdd/2} fall=1 td=6.5n targ v(rstb14) val={vdd/2} rise=1 td=6.5n
.meas tran reset_ps param='t_reset*1e12'
.meas tran t_close trig v(ckd14) val={vdd/2} fall=1 td=6.5n targ v(lckb14) val={vdd/2} rise=1 td=6.5n
.meas tran close_to_track_ps param='t_close*1e12'

* far slice tracking window, start after the CLK fall and end after the CLK rise
.meas tran t_window integ par('v(lckb14) > vdd/2 ? 1 : 0') from=8n to=9n
.meas tran track_window_ps param='t_window*1e12'
.meas tran t_track_start trig v(clk) val={vdd/2} fall=1 td=8n targ v(lckb14) val={vdd/2} rise=1 td=8n
.meas tran track_start_ps param='t_track_start*1e12'
.meas tran t_track_end trig v(clk) val={vdd/2} rise=1 td=8.9n targ v(lckb14) val={vdd/2} fall=1 td=8.9n
.meas tran track_end_ps param='t_track_end*1e12'

* CLK pin to D, rising after the 8 ns edge and falling after the 9 ns edge
.meas tran t_dr trig v(clk) val={vdd/2} rise=1 td=7.9n targ v(d) val={vdd/2} rise=1 td=7.9n
.meas tran t_df trig v(clk) val={vdd/2} rise=1 td=8.9n targ v(d) val={vdd/2} fall=1 td=8.9n
.meas tran clk_to_d_rise_ps param='t_dr*1e12'
.meas tran clk_to_d_fall_ps param='t_df*1e12'
.meas tran clk_to_d_ps param='max(t_dr, t_df)*1e12'

* D sampled at both ends of each tracking phase, expected to hold there and alternate
.meas tran dstart3 find v(d) at=3.85n
.meas tran dend3 find v(d) at=4.15n
.meas tran dstart4 find v(d) at=4.85n
.meas tran dend4 find v(d) at=5.15n
.meas tran dstart5 find v(d) at=5.85n
.meas tran dend5 find v(d) at=6.15n
.meas tran dstart6 find v(d) at=6.85n
.meas tran dend6 find v(d) at=7.15n
.meas tran dstart7 find v(d) at=7.85n
.meas tran dend7 find v(d) at=8.15n
.meas tran dstart8 find v(d) at=8.85n
.meas tran dend8 find v(d) at=9.15n
.meas tran dstart9 find v(d) at=9.85n
.meas tran dend9 find v(d) at=10.15n
.meas tran dstart10 find v(d) at=10.85n
.meas tran dend10 find v(d) at=11.15n
.meas tran toggles_count param='(abs(dend3-dend4) > vdd/2 ? 1 : 0) + (abs(dend4-dend5) > vdd/2 ? 1 : 0) + (abs(dend5-dend6) > vdd/2 ? 1 : 0) + (abs(dend6-dend7) > vdd/2 ? 1 : 0) + (abs(dend7-dend8) > vdd/2 ? 1 : 0) + (abs(dend8-dend9) > vdd/2 ? 1 : 0) + (abs(dend9-dend10) > vdd/2 ? 1 : 0)'
.meas tran track_changes_count param='(abs(dend3-dstart3) > 0.1 ? 1 : 0) + (abs(dend4-dstart4) > 0.1 ? 1 : 0) + (abs(dend5-dstart5) > 0.1 ? 1 : 0) + (abs(dend6-dstart6) > 0.1 ? 1 : 0) + (abs(dend7-dstart7) > 0.1 ? 1 : 0) + (abs(dend8-dstart8) > 0.1 ? 1 : 0) + (abs(dend9-dstart9) > 0.1 ? 1 : 0) + (abs(dend10-dstart10) > 0.1 ? 1 : 0)'

* converter alone: latch output difference at half swing to D
.meas tran t_cr trig par('v(outp)-v(outm)') val=0.35 rise=1 td=7.9n targ v(d) val={vdd/2} rise=1 td=7.9n
.meas tran t_cf trig par('v(outp)-v(outm)') val=-0.35 fall=1 td=8.9n targ v(d) val={vdd/2} fall=1 td=8.9n
.meas tran c2c_delay_ps param='max(t_cr, t_cf)*1e12'

* latch swing late in regeneration
.meas tran swing_hi find par('v(outp)-v(outm)') at=8.45n
.meas tran swing_lo find par('v(outp)-v(outm)') at=9.45n
.meas tran latch_swing_mv param='min(abs(swing_hi), abs(swing_lo))*1e3'

* supply currents over two refresh periods
.meas tran i_gen avg i(vddgen) from=4n to=12n
.meas tran clkgen_ua param='-i_gen*1e6'
.meas tran i_loc avg i(vddloc) from=4n to=12n
.meas tran clklocal_ua param='-i_loc*1e6'
.meas tran i_c2c avg i(vddc2c) from=4n to=12n
.meas tran c2c_ua param='-i_c2c*1e6'
.end
