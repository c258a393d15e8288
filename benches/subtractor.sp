* vq_subtractor: tracking gain, refresh convergence, settled error, switch resistance

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* input and tap through small source resistances
* input steps by 100 mV in the phase 1 window after 41 refreshes
vin vin_src 0 pwl(0 0.6 164.5n 0.6 164.53n 0.7)
rin vin_src vin 100
vtap tap_src 0 0.5
rtap tap_src tap 100
vcmx vcmx_src 0 0.65
rcmx vcmx_src vcmx 100

* non-overlapping 250 MHz phases, 240 ps gaps, 30 ps edges, 50 ohm drivers
vph1 ph1_src 0 pulse(0 {vdd} 0.1n 30p 30p 1.7n 4n)
vph1b ph1b_src 0 pulse({vdd} 0 0.1n 30p 30p 1.7n 4n)
vph2 ph2_src 0 pulse(0 {vdd} 2.1n 30p 30p 1.7n 4n)
vph2b ph2b_src 0 pulse({vdd} 0 2.1n 30p 30p 1.7n 4n)
rph1 ph1_src ph1 50
rph1b ph1b_src ph1b 50
rph2 ph2_src ph2 50
rph2b ph2b_src ph2b 50

xdut vin tap vcmx x ph1 ph1b ph2 ph2b vdd vss vq_subtractor

* preamp input load: one diff-pair gate, drain at the supply, source on a tail node
xload vdd x tail vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
vtail tail 0 0.25

* coupling capacitor starts discharged: X at the input level
.ic v(x)=0.6

* one input or tap transmission gate at mid-rail, on, 10 mV across
xtgn tg_a vdd tg_b vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u
xtgp tg_b vss tg_a vdd sg13_lv_pmos w=4u l=0.3u ng=1 m=1 as=0.68p ad=1.36p ps=4.34u pd=8.68u
vtga tg_a 0 0.6
vtgb tg_b 0 0.59

.tran 10p 166n

* refresh errors in the phase 1 window, target X = VIN - TAP + VCMX = 0.75 V
.meas tran x_r1 find v(x) at=5.5n
.meas tran x_r2 find v(x) at=9.5n
.meas tran x_r3 find v(x) at=13.5n
.meas tran x_settled find v(x) at=161.5n
.meas tran settled_error_mv param='(x_settled - 0.75) * 1000'
* ratio taken against the settled level so the injection offset does not bias it
.meas tran converge_ratio param='(x_r3 - x_settled) / (x_r2 - x_settled)'

* tracking gain from the input step
.meas tran x_before find v(x) at=164.4n
.meas tran x_after find v(x) at=165.5n
.meas tran vin_before find v(vin) at=164.4n
.meas tran vin_after find v(vin) at=165.5n
.meas tran alpha param='(x_after - x_before) / (vin_after - vin_before)'

* transmission gate resistance
.meas tran i_tg find i(vtgb) at=1n
.meas tran switch_ron_kohm param='0.01 / i_tg / 1000'

.end
