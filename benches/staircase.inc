* Staircase stimulus, loads and measures, shared by the staircase decks
.include spice/vq_flash.spice
* The transient runs at reltol 1e-3: the steps sit 37 mV from every threshold.
.option reltol=1e-3 klu
* 1 Tohm on every node, since X has no DC path
.option rshunt=1e12

* Timing: VDD ramps in 20 ns, the bias wakes with the clocks held low, the
* refresh phases start at 180 ns and CLK at 260 ns. The sixteen codes follow
* from 280 ns, 4 ns each, then the input toggles between the extreme codes.
* The control block below repeats these times.
.param tramp=20n tph=180n tclk=260n tsteps=280n tstep=4n ttoggle=344n
.param lsb=75m

* supplies and references
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvss vss 0 0
vrefp refp_src 0 pwl(0 0 {tramp} 0.9)
vrefn refn_src 0 pwl(0 0 {tramp} 0.3)
rrefp refp_src vrefp 5
rrefn refn_src vrefn 5

* clocks, 30 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tclk} 30p 30p 470p 1n)
vph1 ph1_src 0 pulse(0 {vdd} {tph+2.35n} 30p 30p 1.84n 4n)
vph2 ph2_src 0 pulse(0 {vdd} {tph+0.35n} 30p 30p 1.84n 4n)
rclk clk_src clk 50
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50

* input at vstart through the wake-up, down to code 0 in 5 ns, then the bin
* centres and toggling every cycle
vdiff vd 0 pwl(0 {vstart} {tsteps-10n} {vstart} {tsteps-5n} {-7.5*lsb} {tsteps+0*tstep+0.5n} {-7.5*lsb} {tsteps+1*tstep+0.47n} {-7.5*lsb} {tsteps+1*tstep+0.5n} {-6.5*lsb} {tsteps+2*tstep+0.47n} {-6.5*lsb} {tsteps+2*tstep+0.5n} {-5.5*lsb} {tsteps+3*tstep+0.47n} {-5.5*lsb} {tsteps+3*tstep+0.5n} {-4.5*lsb} {tsteps+4*tstep+0.47n} {-4.5*lsb} {tsteps+4*tstep+0.5n} {-3.5*lsb} {tsteps+5*tstep+0.47n} {-3.5*lsb} {tsteps+5*tstep+0.5n} {-2.5*lsb} {tsteps+6*tstep+0.47n} {-2.5*lsb} {tsteps+6*tstep+0.5n} {-1.5*lsb} {tsteps+7*tstep+0.47n} {-1.5*lsb} {tsteps+7*tstep+0.5n} {-0.5*lsb} {tsteps+8*tstep+0.47n} {-0.5*lsb} {tsteps+8*tstep+0.5n} {0.5*lsb} {tsteps+9*tstep+0.47n} {0.5*lsb} {tsteps+9*tstep+0.5n} {1.5*lsb} {tsteps+10*tstep+0.47n} {1.5*lsb} {tsteps+10*tstep+0.5n} {2.5*lsb} {tsteps+11*tstep+0.47n} {2.5*lsb} {tsteps+11*tstep+0.5n} {3.5*lsb} {tsteps+12*tstep+0.47n} {3.5*lsb} {tsteps+12*tstep+0.5n} {4.5*lsb} {tsteps+13*tstep+0.47n} {4.5*lsb} {tsteps+13*tstep+0.5n} {5.5*lsb} {tsteps+14*tstep+0.47n} {5.5*lsb} {tsteps+14*tstep+0.5n} {6.5*lsb} {tsteps+15*tstep+0.47n} {6.5*lsb} {tsteps+15*tstep+0.5n} {7.5*lsb} {tsteps+16*tstep+0.47n} {7.5*lsb} {ttoggle+0*1n+0.5n} -0.55 {ttoggle+1*1n+0.47n} -0.55 {ttoggle+1*1n+0.5n} 0.55 {ttoggle+2*1n+0.47n} 0.55 {ttoggle+2*1n+0.5n} -0.55 {ttoggle+3*1n+0.47n} -0.55 {ttoggle+3*1n+0.5n} 0.55 {ttoggle+4*1n+0.47n} 0.55 {ttoggle+4*1n+0.5n} -0.55 {ttoggle+5*1n+0.47n} -0.55 {ttoggle+5*1n+0.5n} 0.55 {ttoggle+6*1n+0.47n} 0.55 {ttoggle+6*1n+0.5n} -0.55 {ttoggle+7*1n+0.47n} -0.55 {ttoggle+7*1n+0.5n} 0.55 {ttoggle+8*1n+0.47n} 0.55 {ttoggle+8*1n+0.5n} -0.55 {ttoggle+9*1n+0.47n} -0.55 {ttoggle+9*1n+0.5n} 0.55 {ttoggle+10*1n+0.47n} 0.55 {ttoggle+10*1n+0.5n} -0.55 {ttoggle+11*1n+0.47n} -0.55 {ttoggle+11*1n+0.5n} 0.55 {ttoggle+12*1n+0.47n} 0.55)
bvinp vinp_src 0 v='0.6*v(vdd)/{vdd}+v(vd)/2'
bvinm vinm_src 0 v='0.6*v(vdd)/{vdd}-v(vd)/2'
rinp vinp_src vinp 25
rinm vinm_src vinm 25

* every trim code at 8
vtrim trim_hi 0 pwl(0 0 {tramp} {vdd})
xflash vinp vinm vrefp vrefn clk ph1 ph2
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdd vss vq_flash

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

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
.save i(vvdd) i(vrefp) i(vrefn) v(vdd) v(xflash.vbl) v(xflash.vbt) v(xflash.vcmx) v(xflash.vbn)
.save i(vclk) i(vph1) i(vph2) v(clk) v(ph1) v(ph2)
.save v(xflash.xbias.cmref)

.control
let tsteps = 280n
let tstep = 4n
let ttoggle = 344n
tran 20p 357n 0 100p
meas tran vddval find v(vdd) at=tsteps

* bias lines when the steps start, and 100 ns earlier
let tearly = tsteps - 100n
meas tran vbl_early_v find v(xflash.vbl) at=$&tearly
meas tran vbl_v find v(xflash.vbl) at=tsteps
meas tran vbt_early_v find v(xflash.vbt) at=$&tearly
meas tran vbt_v find v(xflash.vbt) at=tsteps
meas tran vcmx_early_v find v(xflash.vcmx) at=$&tearly
meas tran vcmx_v find v(xflash.vcmx) at=tsteps
meas tran vbn_early_v find v(xflash.vbn) at=$&tearly
meas tran vbn_v find v(xflash.vbn) at=tsteps

* VCMX through the sixteen steps
meas tran vcmx_min_v min v(xflash.vcmx) from=$&tsteps to=$&ttoggle
meas tran vcmx_max_v max v(xflash.vcmx) from=$&tsteps to=$&ttoggle
let vcmx_ripple_mv = (vcmx_max_v - vcmx_min_v)*1e3
echo "vcmx_ripple_mv = $&vcmx_ripple_mv"
meas tran cmref_v avg v(xflash.xbias.cmref) from=$&tsteps to=$&ttoggle
let vcmx_low_mv = (vcmx_min_v - cmref_v)*1e3
let vcmx_high_mv = (vcmx_max_v - cmref_v)*1e3
echo "vcmx_low_mv = $&vcmx_low_mv"
echo "vcmx_high_mv = $&vcmx_high_mv"

* every line 100 ps before the last rising edge of each step
* A failed meas keeps its old value, so each sample is cleared first and a
* missing one voids the count.
let ok = 0
let missing = 0
let k = 0
while k < 16
  let t = tsteps + (k+1)*tstep - 0.1n
  let ones = 0
  let bubble = 0
  let prev = 1
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let dsample = -1
    meas tran dsample find v(d$n) at=$&t
    let missing = missing + (dsample lt -0.5)
    let bit = dsample gt vddval/2
    let ones = ones + bit
    let bubble = bubble + (bit gt prev)
    let prev = bit
  end
  let good = (ones eq k) & (bubble eq 0)
  let ok = ok + good
  echo "step $&k code $&ones bubbles $&bubble"
  let k = k + 1
end

* power while toggling, from VDD and both references
let tp0 = ttoggle + 2n
let tp1 = ttoggle + 12n
meas tran ivdd avg i(vvdd) from=$&tp0 to=$&tp1
meas tran irefp avg i(vrefp) from=$&tp0 to=$&tp1
meas tran irefn avg i(vrefn) from=$&tp0 to=$&tp1
* and what the clock sources deliver into their pins
let pclk = -v(clk)*i(vclk)
let pph1 = -v(ph1)*i(vph1)
let pph2 = -v(ph2)*i(vph2)
meas tran clk_pin_w avg pclk from=$&tp0 to=$&tp1
meas tran ph1_pin_w avg pph1 from=$&tp0 to=$&tp1
meas tran ph2_pin_w avg pph2 from=$&tp0 to=$&tp1
let supply_mw = -(vddval*ivdd + 0.9*irefp + 0.3*irefn)*1e3
let clock_pins_mw = (clk_pin_w + ph1_pin_w + ph2_pin_w)*1e3
let power = supply_mw + clock_pins_mw
echo "supply_power_mw = $&supply_mw"
echo "clock_pin_power_mw = $&clock_pins_mw"
if missing > 0
  let ok = -1
end
echo "missing_samples = $&missing"
echo "steps_ok = $&ok"
echo "power_mw = $&power"
.endc
