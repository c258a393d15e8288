vq_clkgen, vq_clklocal and vq_c2c at 1 GHz, fifteen slices on the spines
.param vcm={vdd-0.15}
.param vin=5m
.option rshunt=1e12

* supplies, split for the current figures
vgen vddgen 0 {vdd}
vloc vddloc 0 {vdd}
vc2c vddc2c 0 {vdd}
vlat vddlat 0 {vdd}
vvss vss 0 0
vref ref 0 0.6

* clock pins, 30 ps edges through 50 ohm
vclk clks 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
rclk clks clk 50
* refresh phases change 250 and 350 ps after a CLK edge, 100 ps apart
vph1 ph1s 0 pulse(0 {vdd} 1.235n 30p 30p 1.87n 4n)
vph2 ph2s 0 pulse(0 {vdd} 3.235n 30p 30p 1.87n 4n)
rph1 ph1s ph1 50
rph2 ph2s ph2 50

* the regeneration spine is the CLK pin's own wire, so CLKT of vq_clkgen lands on the pin
xgen clk ph1 ph2 clk clkc ph1t0 ph1c0 ph2t0 ph2c0 vddgen vss vq_clkgen

* One slice's share of the column: 67 um of each line (Metal3, 1 um wide, 0.088 ohm/sq,
* 0.2 fF/um), its two subtractors on the phase lines, the latch's regeneration switch on
* the spine and the local clock gates with their loads.
.subckt column_slice clkt_in clkt ph1t_in ph1t ph1c_in ph1c ph2t_in ph2t ph2c_in ph2c
+ lckb rstb vddloc vddlat ref vss
rclkt clkt_in clkt 5.9
cclkt clkt 0 13.3f
rph1t ph1t_in ph1t 5.9
cph1t ph1t 0 13.3f
rph1c ph1c_in ph1c 5.9
cph1c ph1c 0 13.3f
rph2t ph2t_in ph2t 5.9
cph2t ph2t 0 13.3f
rph2c ph2c_in ph2c 5.9
cph2c ph2c 0 13.3f
xsp ref ref ref xp ph1t ph1c ph2t ph2c vddlat vss vq_subtractor
xsm ref ref ref xm ph1t ph1c ph2t ph2c vddlat vss vq_subtractor
xloc clkt lckb rstb vddloc vss vq_clklocal
* latch switch and converter clock gates, 15 um of local wire
clck clkt 0 6f
cconv clkt 0 2.4f
clckb lckb 0 9f
crstb rstb 0 5f
.ends

* slices 0 to 13 load the lines; slice 14 at the far end holds the real latch and converter
xcol0 clk clkt1 ph1t0 ph1t1 ph1c0 ph1c1 ph2t0 ph2t1 ph2c0 ph2c1
+ lckb0 rstb0 vddloc vddlat ref vss column_slice
xcol1 clkt1 clkt2 ph1t1 ph1t2 ph1c1 ph1c2 ph2t1 ph2t2 ph2c1 ph2c2
+ lckb1 rstb1 vddloc vddlat ref vss column_slice
xcol2 clkt2 clkt3 ph1t2 ph1t3 ph1c2 ph1c3 ph2t2 ph2t3 ph2c2 ph2c3
+ lckb2 rstb2 vddloc vddlat ref vss column_slice
xcol3 clkt3 clkt4 ph1t3 ph1t4 ph1c3 ph1c4 ph2t3 ph2t4 ph2c3 ph2c4
+ lckb3 rstb3 vddloc vddlat ref vss column_slice
xcol4 clkt4 clkt5 ph1t4 ph1t5 ph1c4 ph1c5 ph2t4 ph2t5 ph2c4 ph2c5
+ lckb4 rstb4 vddloc vddlat ref vss column_slice
xcol5 clkt5 clkt6 ph1t5 ph1t6 ph1c5 ph1c6 ph2t5 ph2t6 ph2c5 ph2c6
+ lckb5 rstb5 vddloc vddlat ref vss column_slice
xcol6 clkt6 clkt7 ph1t6 ph1t7 ph1c6 ph1c7 ph2t6 ph2t7 ph2c6 ph2c7
+ lckb6 rstb6 vddloc vddlat ref vss column_slice
xcol7 clkt7 clkt8 ph1t7 ph1t8 ph1c7 ph1c8 ph2t7 ph2t8 ph2c7 ph2c8
+ lckb7 rstb7 vddloc vddlat ref vss column_slice
xcol8 clkt8 clkt9 ph1t8 ph1t9 ph1c8 ph1c9 ph2t8 ph2t9 ph2c8 ph2c9
+ lckb8 rstb8 vddloc vddlat ref vss column_slice
xcol9 clkt9 clkt10 ph1t9 ph1t10 ph1c9 ph1c10 ph2t9 ph2t10 ph2c9 ph2c10
+ lckb9 rstb9 vddloc vddlat ref vss column_slice
xcol10 clkt10 clkt11 ph1t10 ph1t11 ph1c10 ph1c11 ph2t10 ph2t11 ph2c10 ph2c11
+ lckb10 rstb10 vddloc vddlat ref vss column_slice
xcol11 clkt11 clkt12 ph1t11 ph1t12 ph1c11 ph1c12 ph2t11 ph2t12 ph2c11 ph2c12
+ lckb11 rstb11 vddloc vddlat ref vss column_slice
xcol12 clkt12 clkt13 ph1t12 ph1t13 ph1c12 ph1c13 ph2t12 ph2t13 ph2c12 ph2c13
+ lckb12 rstb12 vddloc vddlat ref vss column_slice
xcol13 clkt13 clkt14 ph1t13 ph1t14 ph1c13 ph1c14 ph2t13 ph2t14 ph2c13 ph2c14
+ lckb13 rstb13 vddloc vddlat ref vss column_slice
xcol14 clkt14 clkt15 ph1t14 ph1t15 ph1c14 ph1c15 ph2t14 ph2t15 ph2c14 ph2c15
+ lckb14 rstb14 vddloc vddlat ref vss column_slice

ibias vddlat vbn 10u
xmbias vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Latch tail as the swing loop sets it: 0.8 V across a copy of the load resistor, so the
* current follows the resistor corner, mirrored into one of the latch's 28 tail units.
vswing rswing 0 0.8
xrswing rswing 0 0 rppd w=0.5u l=6.6u m=1 b=0
fswing vddlat vbl vswing {-1/28}
xmlat vbl vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* latch input, changed just after each CLK fall; signs by edge: + + - - + + - + - + - +
vinp inps 0 pwl(0 {vcm+vin/2} 1.52n {vcm+vin/2} 1.55n {vcm+vin/2} 2.52n {vcm+vin/2} 2.55n {vcm-vin/2} 3.52n {vcm-vin/2} 3.55n {vcm-vin/2} 4.52n {vcm-vin/2} 4.55n {vcm+vin/2} 5.52n {vcm+vin/2} 5.55n {vcm+vin/2} 6.52n {vcm+vin/2} 6.55n {vcm-vin/2} 7.52n {vcm-vin/2} 7.55n {vcm+vin/2} 8.52n {vcm+vin/2} 8.55n {vcm-vin/2} 9.52n {vcm-vin/2} 9.55n {vcm+vin/2} 10.52n {vcm+vin/2} 10.55n {vcm-vin/2} 11.52n {vcm-vin/2} 11.55n {vcm+vin/2})
vinm inms 0 pwl(0 {vcm-vin/2} 1.52n {vcm-vin/2} 1.55n {vcm-vin/2} 2.52n {vcm-vin/2} 2.55n {vcm+vin/2} 3.52n {vcm+vin/2} 3.55n {vcm+vin/2} 4.52n {vcm+vin/2} 4.55n {vcm-vin/2} 5.52n {vcm-vin/2} 5.55n {vcm-vin/2} 6.52n {vcm-vin/2} 6.55n {vcm+vin/2} 7.52n {vcm+vin/2} 7.55n {vcm-vin/2} 8.52n {vcm-vin/2} 8.55n {vcm+vin/2} 9.52n {vcm+vin/2} 9.55n {vcm-vin/2} 10.52n {vcm-vin/2} 10.55n {vcm+vin/2} 11.52n {vcm+vin/2} 11.55n {vcm-vin/2})
rinp inps inp 2k
rinm inms inm 2k
xlat inp inm clkt15 lckb14 rstb14 vbl outp outm vddlat vss vq_latch
* latch output wire, 2 fF a side
cwirep outp 0 2f
cwirem outm 0 2f
xc2c outp outm clkt15 d vddc2c vss vq_c2c
cd d 0 20f

.tran 1p 13.2n

* CLK pin to the far regeneration switch and its complement
.meas tran t_lck trig v(clk) val={vdd/2} rise=1 td=6n targ v(clkt15) val={vdd/2} rise=1 td=6n
.meas tran clk_to_lck_ps param='t_lck*1e12'
.meas tran t_lck_fall trig v(clk) val={vdd/2} fall=1 td=6n targ v(clkt15) val={vdd/2} fall=1 td=6n
.meas tran clk_to_lck_fall_ps param='t_lck_fall*1e12'
.meas tran t_lckb trig v(clk) val={vdd/2} rise=1 td=6n targ v(lckb14) val={vdd/2} fall=1 td=6n
.meas tran clk_to_lckb_ps param='t_lckb*1e12'

* clock order: the converter fires after the latch starts and precharges after tracking starts
.meas tran t_fire trig v(clk) val={vdd/2} rise=1 td=6n targ v(clkt15) val={vdd/2} rise=1 td=6n
.meas tran fire_ps param='t_fire*1e12'
.meas tran t_close trig v(clk) val={vdd/2} fall=1 td=6.5n targ v(clkt15) val={vdd/2} fall=1 td=6.5n
.meas tran close_ps param='t_close*1e12'
.meas tran t_track trig v(clk) val={vdd/2} fall=1 td=6.5n targ v(lckb14) val={vdd/2} rise=1 td=6.5n
.meas tran track_start_ps param='t_track*1e12'
.meas tran t_reset_start trig v(clk) val={vdd/2} fall=1 td=6.5n targ v(rstb14) val={vdd/2} fall=1 td=6.5n
.meas tran reset_start_ps param='t_reset_start*1e12'
.meas tran t_reset trig v(rstb14) val={vdd/2} fall=1 td=6.5n targ v(rstb14) val={vdd/2} rise=1 td=6.5n
.meas tran reset_ps param='t_reset*1e12'
.meas tran t_window integ par('v(lckb14) > vdd/2 ? 1 : 0') from=8n to=9n
.meas tran track_window_ps param='t_window*1e12'

* CLK pin to D, rising after the 8 ns edge and falling after the 9 ns edge
.meas tran t_dr trig v(clk) val={vdd/2} rise=1 td=7.9n targ v(d) val={vdd/2} rise=1 td=7.9n
.meas tran t_df trig v(clk) val={vdd/2} rise=1 td=8.9n targ v(d) val={vdd/2} fall=1 td=8.9n
.meas tran clk_to_d_rise_ps param='t_dr*1e12'
.meas tran clk_to_d_fall_ps param='t_df*1e12'

* converter: latch difference at half swing (0.4 V) to D at half supply
.meas tran t_cr trig par('v(outp)-v(outm)') val=0.4 rise=1 td=7.9n targ v(d) val={vdd/2} rise=1 td=7.9n
.meas tran t_cf trig par('v(outp)-v(outm)') val=-0.4 fall=1 td=8.9n targ v(d) val={vdd/2} fall=1 td=8.9n
.meas tran c2c_rise_ps param='t_cr*1e12'
.meas tran c2c_fall_ps param='t_cf*1e12'
.meas tran c2c_delay_ps param='max(t_cr, t_cf)*1e12'
.meas tran c2c_edge_mismatch_ps param='abs(t_cr-t_cf)*1e12'

* latch difference when the converter decides: XP (D rising) or XM (D falling) at half supply
.meas tran trip_rise find par('v(outp)-v(outm)') when v(xc2c.p)={vdd/2} fall=1 td=7.9n
.meas tran trip_fall find par('v(outp)-v(outm)') when v(xc2c.q)={vdd/2} fall=1 td=8.9n
.meas tran trip_rise_mv param='trip_rise*1e3'
.meas tran trip_fall_mv param='trip_fall*1e3'
.meas tran trip_offset_mv param='(trip_rise+trip_fall)/2*1e3'

* converter current with D held, between its precharge and its firing
* the converter fires 20 ps after CLK and D settles late in CLK high, so the static figure is the last 20 ps of it
.meas tran i_static avg i(vc2c) from=10.48n to=10.5n
.meas tran i_held avg i(vc2c) from=10.7n to=10.98n
.meas tran c2c_static_ua param='abs(i_static)*1e6'
.meas tran c2c_held_ua param='abs(i_held)*1e6'

* latch swing late in regeneration
.meas tran swing_hi find par('v(outp)-v(outm)') at=8.45n
.meas tran swing_lo find par('v(outp)-v(outm)') at=9.45n
.meas tran latch_swing_mv param='min(abs(swing_hi), abs(swing_lo))*1e3'

* D against the latch: the latch's decision late in each regeneration, D just before the next edge
.meas tran latch2 find par('v(outp)-v(outm)') at=2.45n
.meas tran dheld2 find v(d) at=2.97n
.meas tran latch3 find par('v(outp)-v(outm)') at=3.45n
.meas tran dheld3 find v(d) at=3.97n
.meas tran latch4 find par('v(outp)-v(outm)') at=4.45n
.meas tran dheld4 find v(d) at=4.97n
.meas tran latch5 find par('v(outp)-v(outm)') at=5.45n
.meas tran dheld5 find v(d) at=5.97n
.meas tran latch6 find par('v(outp)-v(outm)') at=6.45n
.meas tran dheld6 find v(d) at=6.97n
.meas tran latch7 find par('v(outp)-v(outm)') at=7.45n
.meas tran dheld7 find v(d) at=7.97n
.meas tran latch8 find par('v(outp)-v(outm)') at=8.45n
.meas tran dheld8 find v(d) at=8.97n
.meas tran latch9 find par('v(outp)-v(outm)') at=9.45n
.meas tran dheld9 find v(d) at=9.97n
.meas tran latch10 find par('v(outp)-v(outm)') at=10.45n
.meas tran dheld10 find v(d) at=10.97n
.meas tran latch11 find par('v(outp)-v(outm)') at=11.45n
.meas tran dheld11 find v(d) at=11.97n
.meas tran latch12 find par('v(outp)-v(outm)') at=12.45n
.meas tran dheld12 find v(d) at=12.97n
.meas tran disagree_count param='((latch2 > 0) != (dheld2 > vdd/2) ? 1 : 0) + ((latch3 > 0) != (dheld3 > vdd/2) ? 1 : 0) + ((latch4 > 0) != (dheld4 > vdd/2) ? 1 : 0) + ((latch5 > 0) != (dheld5 > vdd/2) ? 1 : 0) + ((latch6 > 0) != (dheld6 > vdd/2) ? 1 : 0) + ((latch7 > 0) != (dheld7 > vdd/2) ? 1 : 0)
+ + ((latch8 > 0) != (dheld8 > vdd/2) ? 1 : 0) + ((latch9 > 0) != (dheld9 > vdd/2) ? 1 : 0) + ((latch10 > 0) != (dheld10 > vdd/2) ? 1 : 0) + ((latch11 > 0) != (dheld11 > vdd/2) ? 1 : 0) + ((latch12 > 0) != (dheld12 > vdd/2) ? 1 : 0)'

* power over 8 ns (two refresh periods), D toggling every cycle from 8 ns
.meas tran p_clk_pin avg par('-v(clk)*i(vclk)') from=4n to=12n
.meas tran p_ph_pins avg par('-v(ph1)*i(vph1)-v(ph2)*i(vph2)') from=4n to=12n
.meas tran i_gen avg i(vgen) from=4n to=12n
.meas tran i_loc avg i(vloc) from=4n to=12n
.meas tran clk_pin_uw param='p_clk_pin*1e6'
.meas tran clklocal_uw param='-i_loc*vdd*1e6'
.meas tran clock_power_uw param='(p_clk_pin-i_loc*vdd)*1e6'
.meas tran phase_power_uw param='(p_ph_pins-i_gen*vdd)*1e6'
.meas tran i_c2c avg i(vc2c) from=8n to=12n
.meas tran c2c_power_15_uw param='-i_c2c*vdd*15*1e6'
.end
