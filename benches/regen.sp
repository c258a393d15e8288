vq_slice regeneration time constant, with vq_bias and vq_clkgen
* Slice 7 (threshold 0) with its trim code at 8, which moves the threshold by
* half a step (about +4 mV). The input sits 0.5 mV past that. The slice's own
* offset still varies by corner, so the latch's starting difference does too,
* and the fit window moves up with it.
* 1 Tohm on every node, since X has no DC path
.option rshunt=1e12
* gmin stepping finds the operating point that Newton from zero can miss
.option noopiter
.param vin_offset=4.5m
.param tph=0 tclk=4n
* The run starts from the operating point with X and the bucket plates preset
* to their converged charge, as the trim bench does, so the bias needs no
* wake-up and the clocks run 25 periods before the fitted edge.
.param xpre_p=0.8 xpre_m=0.8 bpre=0.8

* supply and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp refp_src 0 0.9
vrefn refn_src 0 0.3
rrefp refp_src vrefp 5
rrefn refn_src vrefn 5

* ladder taps 7 and 8 of each string, held by the reference
vuprev uprev_src 0 0.5625
vdprev dprev_src 0 0.6375
ruprev uprev_src uprev 5
rdprev dprev_src dprev 5
vutap utap_src 0 0.6
vdtap dtap_src 0 0.6
rutap utap_src utap 5
rdtap dtap_src dtap 5

* clocks, 30 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tclk} 30p 30p 470p 1n)
vph1 ph1_src 0 pulse(0 {vdd} {tph+2.35n} 30p 30p 1.84n 4n)
vph2 ph2_src 0 pulse(0 {vdd} {tph+0.35n} 30p 30p 1.84n 4n)
rclk clk_src clk 50
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50

* input
vinp inp_src 0 {0.6+vin_offset/2}
vinm inm_src 0 {0.6-vin_offset/2}
rinp inp_src vinp 25
rinm inm_src vinm 25

* trim code 8
vthi thi 0 {vdd}

xbias vrefp vrefn vbn vbpa vbl vbt vcmx vdd vss vq_bias
xclk clk ph1 ph2 clkt_gen clkc ph1t ph1c ph2t ph2c vdd vss vq_clkgen
xdut vinp vinm uprev utap dprev dtap 0 0 0 thi clk clkc ph1t ph1c ph2t ph2c
+ vbn vbpa vbl vbt vcmx d vdd vss vq_slice
cd d 0 20f

* The CLK pin is the regeneration spine, as in the macro. 360 fF stands in for
* the rest of the spine: in the macro netlist its wire is about 0.32 pF, and the
* clocked gates of the other fourteen slices, not in this bench, add more.
cclk clk 0 360f
cclkc clkc 0 200f

* latch output difference
bdiff diff 0 v='abs(v(xdut.lp)-v(xdut.lm))'

* Converter held, open in the first run. The converter fires from CLKT with
* the latch, so the second run holds its tail at VDD through 1 ohm instead:
* its inputs then stay off as while tracking and it never fires. The net is
* the extracted slice's.
vhold hold_t 0 {vdd}
rhold hold_t xdut.xc2c_t 1e12

* coupling capacitors and buckets preset as in the trim bench
.ic v(xdut.xp)={xpre_p} v(xdut.xm)={xpre_m}
.ic v(xdut.xsp_a)=0.6 v(xdut.xsm_a)=0.6
.ic v(xdut.xsp_b)={bpre} v(xdut.xsm_b)={bpre}
.save v(diff) v(xdut.xlat_tail) v(xdut.xc2c_t) v(vinp) v(vinm) v(vcmx) v(utap) v(dtap)

.control
* operating point, then X at VIN - TAP + VCMX on each side
tran 10p 20p
let xp = v(vinp)[0] - v(utap)[0] + v(vcmx)[0]
let xm = v(vinm)[0] - v(dtap)[0] + v(vcmx)[0]
let vcmx0 = v(vcmx)[0]
echo "preset $&vcmx0 $&xp $&xm"
alterparam xpre_p=$&xp
alterparam xpre_m=$&xm
alterparam bpre=$&vcmx0
reset

* CLK rises at 29 ns for the fitted decision
tran 20p 31n
* The fit itself runs in benches/regen_fit.py on the recorded difference.
meas tran start_v find v(diff) at=29.05n
meas tran swing_v find v(diff) at=29.45n
let start_mv = start_v*1000
let swing_mv = swing_v*1000
echo "start_mv = $&start_mv"
echo "swing_mv = $&swing_mv"
wrdata regen_diff.txt v(diff)
wrdata regen_tail.txt v(xdut.xlat_tail)
wrdata regen_converter.txt v(xdut.xc2c_t)

* converter held
alter rhold = 1
tran 20p 31n
wrdata regen_diff_held.txt v(diff)
wrdata regen_converter_held.txt v(xdut.xc2c_t)
.endc
.end
