* Delay stimulus, loads and measures, shared by the delay decks
* Each deck names its macro xflash and ties its trim pins to trim_hi.
* The transient runs at reltol 1e-3, as the staircase does, and KLU takes
* about a third off its time.
.option reltol=1e-3 klu
* 1 Tohm on every node, since X has no DC path
.option rshunt=1e12

* Cases, in run order: slice 7 rising and falling, slice 14 rising and falling.
* Each holds the opposite full scale for 10 refreshes (40 ns), then steps to
* 0.5 LSB past the slice's threshold. The first hold starts from X and the
* buckets preset at its fixed point, so it runs 5 refreshes (20 ns) only.
.param lsb=75m
.param h1=-0.6 s1={0.5*lsb}
.param h2=0.6 s2={-0.5*lsb}
.param h3=-0.6 s3={7*lsb+0.5*lsb}
.param h4=0.6 s4={7*lsb-0.5*lsb}

* supplies and references, steady from t = 0
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp refp_src 0 0.9
vrefn refn_src 0 0.3
rrefp refp_src vrefp 5
rrefn refn_src vrefn 5

* clocks, 30 ps edges through 50 ohm
* CLK rises at 1 ns and every ns after. PH1 is high at t = 0 so that the
* operating point has every bucket on its tap and VCMX, and the phases keep
* the staircase's place: PH2 rises 0.35 ns after edges 1, 5, 9 ns, PH1 0.35 ns
* after edges 3, 7, 11 ns.
vclk clk_src 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
vph1 ph1_src 0 pulse({vdd} 0 1.22n 30p 30p 2.1n 4n)
vph2 ph2_src 0 pulse(0 {vdd} 1.35n 30p 30p 1.84n 4n)
rclk clk_src clk 50
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50

* input through 15 ohm a side
* Each step comes 250 ps after a CLK edge at 20, 60, 100 and 140 ns, once the
* latches have closed on the hold, and while PH1 is high, so the edge 1 ns later
* samples it before the next PH2 refresh can recover any of the coupling error.
* The next hold starts 250 ps after that edge.
vinp vinp_src 0 pwl(
+ 0 {0.6+0.5*h1} 20.25n {0.6+0.5*h1} 20.28n {0.6+0.5*s1}
+ 21.25n {0.6+0.5*s1} 21.28n {0.6+0.5*h2} 60.25n {0.6+0.5*h2}
+ 60.28n {0.6+0.5*s2} 61.25n {0.6+0.5*s2} 61.28n {0.6+0.5*h3}
+ 100.25n {0.6+0.5*h3} 100.28n {0.6+0.5*s3} 101.25n {0.6+0.5*s3}
+ 101.28n {0.6+0.5*h4} 140.25n {0.6+0.5*h4} 140.28n {0.6+0.5*s4})
vinm vinm_src 0 pwl(
+ 0 {0.6-0.5*h1} 20.25n {0.6-0.5*h1} 20.28n {0.6-0.5*s1}
+ 21.25n {0.6-0.5*s1} 21.28n {0.6-0.5*h2} 60.25n {0.6-0.5*h2}
+ 60.28n {0.6-0.5*s2} 61.25n {0.6-0.5*s2} 61.28n {0.6-0.5*h3}
+ 100.25n {0.6-0.5*h3} 100.28n {0.6-0.5*s3} 101.25n {0.6-0.5*s3}
+ 101.28n {0.6-0.5*h4} 140.25n {0.6-0.5*h4} 140.28n {0.6-0.5*s4})
rinp vinp_src vinp 15
rinm vinm_src vinm 15

* every trim code at 8, which puts each threshold half a step (about 4 mV) high
vtrim trim_hi 0 {vdd}

* loop DAC load
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
cd6 d6 0 20f
cd7 d7 0 20f
cd8 d8 0 20f
cd9 d9 0 20f
cd10 d10 0 20f
cd11 d11 0 20f
cd12 d12 0 20f
cd13 d13 0 20f
cd14 d14 0 20f

* X nodes preset to the first hold's fixed point, VCMX + k (VIN - TAP) a side,
* with k near alpha once the refresh is matched. The first hold then starts
* converged, as the later ones end.
.param vcmx0=0.78 kfix=0.97
.ic v(xflash.xs0.xp)={vcmx0+kfix*(0.6+h1/2-0.3375)} v(xflash.xs0.xm)={vcmx0+kfix*(0.6-h1/2-0.8625)}
.ic v(xflash.xs1.xp)={vcmx0+kfix*(0.6+h1/2-0.3750)} v(xflash.xs1.xm)={vcmx0+kfix*(0.6-h1/2-0.8250)}
.ic v(xflash.xs2.xp)={vcmx0+kfix*(0.6+h1/2-0.4125)} v(xflash.xs2.xm)={vcmx0+kfix*(0.6-h1/2-0.7875)}
.ic v(xflash.xs3.xp)={vcmx0+kfix*(0.6+h1/2-0.4500)} v(xflash.xs3.xm)={vcmx0+kfix*(0.6-h1/2-0.7500)}
.ic v(xflash.xs4.xp)={vcmx0+kfix*(0.6+h1/2-0.4875)} v(xflash.xs4.xm)={vcmx0+kfix*(0.6-h1/2-0.7125)}
.ic v(xflash.xs5.xp)={vcmx0+kfix*(0.6+h1/2-0.5250)} v(xflash.xs5.xm)={vcmx0+kfix*(0.6-h1/2-0.6750)}
.ic v(xflash.xs6.xp)={vcmx0+kfix*(0.6+h1/2-0.5625)} v(xflash.xs6.xm)={vcmx0+kfix*(0.6-h1/2-0.6375)}
.ic v(xflash.xs7.xp)={vcmx0+kfix*(0.6+h1/2-0.6000)} v(xflash.xs7.xm)={vcmx0+kfix*(0.6-h1/2-0.6000)}
.ic v(xflash.xs8.xp)={vcmx0+kfix*(0.6+h1/2-0.6375)} v(xflash.xs8.xm)={vcmx0+kfix*(0.6-h1/2-0.5625)}
.ic v(xflash.xs9.xp)={vcmx0+kfix*(0.6+h1/2-0.6750)} v(xflash.xs9.xm)={vcmx0+kfix*(0.6-h1/2-0.5250)}
.ic v(xflash.xs10.xp)={vcmx0+kfix*(0.6+h1/2-0.7125)} v(xflash.xs10.xm)={vcmx0+kfix*(0.6-h1/2-0.4875)}
.ic v(xflash.xs11.xp)={vcmx0+kfix*(0.6+h1/2-0.7500)} v(xflash.xs11.xm)={vcmx0+kfix*(0.6-h1/2-0.4500)}
.ic v(xflash.xs12.xp)={vcmx0+kfix*(0.6+h1/2-0.7875)} v(xflash.xs12.xm)={vcmx0+kfix*(0.6-h1/2-0.4125)}
.ic v(xflash.xs13.xp)={vcmx0+kfix*(0.6+h1/2-0.8250)} v(xflash.xs13.xm)={vcmx0+kfix*(0.6-h1/2-0.3750)}
.ic v(xflash.xs14.xp)={vcmx0+kfix*(0.6+h1/2-0.8625)} v(xflash.xs14.xm)={vcmx0+kfix*(0.6-h1/2-0.3375)}

.save v(d7) v(d14) v(clk) v(vdd) v(vinp) v(vinm)
.save v(xflash.vinp_8) v(xflash.vinm_8) v(xflash.vinp_15) v(xflash.vinm_15)
.save v(xflash.vbl) v(xflash.vbt) v(xflash.vcmx) v(xflash.vbn)
.save v(xflash.xs7.xp) v(xflash.xs7.xm) v(xflash.xs14.xp) v(xflash.xs14.xm)
.save v(xflash.xs7.pp) v(xflash.xs7.pm) v(xflash.xs14.pp) v(xflash.xs14.pm)

.control
tran 20p 142.2n
meas tran vddval find v(vdd) at=1n
let half = vddval/2

* bias lines at the start and at the end of the first hold
meas tran vbn_start_v find v(xflash.vbn) at=0
meas tran vbl_start_v find v(xflash.vbl) at=0
meas tran vbt_start_v find v(xflash.vbt) at=0
meas tran vcmx_start_v find v(xflash.vcmx) at=0
meas tran vbn_v find v(xflash.vbn) at=20n
meas tran vbl_v find v(xflash.vbl) at=20n
meas tran vbt_v find v(xflash.vbt) at=20n
meas tran vcmx_v find v(xflash.vcmx) at=20n

* sampling edges at the CLK pin
meas tran tclk1 when v(clk)=$&half rise=1 from=20.9n to=21.2n
meas tran tclk2 when v(clk)=$&half rise=1 from=60.9n to=61.2n
meas tran tclk3 when v(clk)=$&half rise=1 from=100.9n to=101.2n
meas tran tclk4 when v(clk)=$&half rise=1 from=140.9n to=141.2n

* D must sit at the hold's level before the edge and switch within the cycle.
* A wrong level prints an error and a missing edge fails its measure, and
* either voids the run.
let before1 = tclk1 - 0.05n
let before2 = tclk2 - 0.05n
let before3 = tclk3 - 0.05n
let before4 = tclk4 - 0.05n
meas tran d7_before_rise find v(d7) at=$&before1
meas tran d7_before_fall find v(d7) at=$&before2
meas tran d14_before_rise find v(d14) at=$&before3
meas tran d14_before_fall find v(d14) at=$&before4
if (d7_before_rise > half) | (d7_before_fall < half) | (d14_before_rise > half) | (d14_before_fall < half)
  echo "Error: D7 or D14 was not at the hold's level before its sampling edge"
end
let end1 = tclk1 + 0.93n
let end2 = tclk2 + 0.93n
let end3 = tclk3 + 0.93n
let end4 = tclk4 + 0.93n
meas tran td7_rise when v(d7)=$&half rise=1 from=$&tclk1 to=$&end1
meas tran td7_fall when v(d7)=$&half fall=1 from=$&tclk2 to=$&end2
meas tran td14_rise when v(d14)=$&half rise=1 from=$&tclk3 to=$&end3
meas tran td14_fall when v(d14)=$&half fall=1 from=$&tclk4 to=$&end4
let delay_s7_rise_ps = (td7_rise - tclk1)*1e12
let delay_s7_fall_ps = (td7_fall - tclk2)*1e12
let delay_s14_rise_ps = (td14_rise - tclk3)*1e12
let delay_s14_fall_ps = (td14_fall - tclk4)*1e12

* benches/delay_worst.py takes the worst of the four
* input at the slice against its target, at the sampling edge
let vin7 = v(xflash.vinp_8) - v(xflash.vinm_8)
let vin14 = v(xflash.vinp_15) - v(xflash.vinm_15)
meas tran vin7_rise find vin7 at=$&tclk1
meas tran vin7_fall find vin7 at=$&tclk2
meas tran vin14_rise find vin14 at=$&tclk3
meas tran vin14_fall find vin14 at=$&tclk4
let vin_error_s7_rise_mv = (vin7_rise - 0.0375)*1e3
let vin_error_s7_fall_mv = (vin7_fall + 0.0375)*1e3
let vin_error_s14_rise_mv = (vin14_rise - 0.5625)*1e3
let vin_error_s14_fall_mv = (vin14_fall - 0.4875)*1e3

* X and the latch input (preamplifier output) at each sampling edge
let x7 = v(xflash.xs7.xp) - v(xflash.xs7.xm)
let x14 = v(xflash.xs14.xp) - v(xflash.xs14.xm)
let p7 = v(xflash.xs7.pp) - v(xflash.xs7.pm)
let p14 = v(xflash.xs14.pp) - v(xflash.xs14.pm)
meas tran x_s7_rise find x7 at=$&tclk1
meas tran x_s7_fall find x7 at=$&tclk2
meas tran x_s14_rise find x14 at=$&tclk3
meas tran x_s14_fall find x14 at=$&tclk4
meas tran latch_in_s7_rise find p7 at=$&tclk1
meas tran latch_in_s7_fall find p7 at=$&tclk2
meas tran latch_in_s14_rise find p14 at=$&tclk3
meas tran latch_in_s14_fall find p14 at=$&tclk4
let x_s7_rise_mv = x_s7_rise*1e3
let x_s7_fall_mv = x_s7_fall*1e3
let x_s14_rise_mv = x_s14_rise*1e3
let x_s14_fall_mv = x_s14_fall*1e3
let latch_in_s7_rise_mv = latch_in_s7_rise*1e3
let latch_in_s7_fall_mv = latch_in_s7_fall*1e3
let latch_in_s14_rise_mv = latch_in_s14_rise*1e3
let latch_in_s14_fall_mv = latch_in_s14_fall*1e3

* VCMX over the four holds and steps
meas tran vcmx_min_v min v(xflash.vcmx) from=10n to=142n
meas tran vcmx_max_v max v(xflash.vcmx) from=10n to=142n

echo "delay_s7_rise_ps = $&delay_s7_rise_ps"
echo "delay_s7_fall_ps = $&delay_s7_fall_ps"
echo "delay_s14_rise_ps = $&delay_s14_rise_ps"
echo "delay_s14_fall_ps = $&delay_s14_fall_ps"
echo "vin_error_s7_rise_mv = $&vin_error_s7_rise_mv"
echo "vin_error_s7_fall_mv = $&vin_error_s7_fall_mv"
echo "vin_error_s14_rise_mv = $&vin_error_s14_rise_mv"
echo "vin_error_s14_fall_mv = $&vin_error_s14_fall_mv"
echo "x_s7_rise_mv = $&x_s7_rise_mv"
echo "x_s7_fall_mv = $&x_s7_fall_mv"
echo "x_s14_rise_mv = $&x_s14_rise_mv"
echo "x_s14_fall_mv = $&x_s14_fall_mv"
echo "latch_in_s7_rise_mv = $&latch_in_s7_rise_mv"
echo "latch_in_s7_fall_mv = $&latch_in_s7_fall_mv"
echo "latch_in_s14_rise_mv = $&latch_in_s14_rise_mv"
echo "latch_in_s14_fall_mv = $&latch_in_s14_fall_mv"
.endc
