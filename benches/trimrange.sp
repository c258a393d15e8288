vq_slice trim range: threshold of slice 7 at trim codes 0, 7, 8 and 15
* The differential input rises at 1 mV/ns in two ramps, the first through
* codes 0 and 8, the second through codes 7 and 15. CLK runs only in a 40 mV
* window around each code's threshold as found at slow, and the
* refresh runs throughout. A threshold is the input at the clock edge where
* the latch first decides high, less half the 1 mV the input moves in a cycle.
* Every crossing is on a rising ramp, so the refresh loop's lag is common to
* all four and drops out of the step and the range.
* 1 Tohm on every node, since X has no DC path
.option rshunt=1e12
.param rate=1e6 tramp=20n tph=30n
.param c0=-75m c8=2m c7=-7m c15=70m w=20m overrun=3m
.param ton0=260.75n
.param toff0={ton0+(2*w+overrun)/rate}
.param ton8={ton0+(c8-c0)/rate} toff8={ton8+(2*w+overrun)/rate}
.param ton7={toff8+80n} toff7={ton7+(2*w+overrun)/rate}
.param ton15={ton7+(c15-c7)/rate} toff15={ton15+(2*w+overrun)/rate}

* supply and references
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvss vss 0 0
vrefp refp_src 0 pwl(0 0 {tramp} 0.9)
vrefn refn_src 0 pwl(0 0 {tramp} 0.3)
rrefp refp_src vrefp 5
rrefn refn_src vrefn 5

* ladder taps 7 and 8 of each string, held by the reference
vuprev uprev_src 0 pwl(0 0 {tramp} 0.5625)
vdprev dprev_src 0 pwl(0 0 {tramp} 0.6375)
ruprev uprev_src uprev 5
rdprev dprev_src dprev 5
vutap utap_src 0 pwl(0 0 {tramp} 0.6)
vdtap dtap_src 0 pwl(0 0 {tramp} 0.6)
rutap utap_src utap 5
rdtap dtap_src dtap 5

* clocks, 30 ps edges through 50 ohm
* CLK costs most of the run, so it is gated to the windows, each gate edge in
* the middle of a low phase. The refresh starts right after the supply ramp,
* and CLK first runs at 260 ns, after the bias has woken at slow.
vclkraw clkraw 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
vgate gate 0 pwl(0 0
+ {ton0-15p} 0 {ton0+15p} 1 {toff0-15p} 1 {toff0+15p} 0
+ {ton8-15p} 0 {ton8+15p} 1 {toff8-15p} 1 {toff8+15p} 0
+ {ton7-15p} 0 {ton7+15p} 1 {toff7-15p} 1 {toff7+15p} 0
+ {ton15-15p} 0 {ton15+15p} 1 {toff15-15p} 1 {toff15+15p} 0)
bclk clk_src 0 v='v(clkraw)*v(gate)'
vph1 ph1_src 0 pulse(0 {vdd} {tph+2.35n} 30p 30p 1.84n 4n)
vph2 ph2_src 0 pulse(0 {vdd} {tph+0.35n} 30p 30p 1.84n 4n)
rclk clk_src clk 50
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50

* input ramps about the 0.6 V common mode, through 25 ohm
* Each ramp starts 50 mV below its first window, so the refresh loop's lag
* has settled, and the 80 ns between the ramps lets the step down decay.
vid vid 0 pwl(0 {c0-w-overrun-50m} {ton0-50n} {c0-w-overrun-50m} {toff8} {c8+w}
+ {toff8+30p} {c7-w-overrun-50m} {ton7-50n} {c7-w-overrun-50m} {toff15} {c15+w})
vcm cm 0 pwl(0 0 {tramp} 0.6)
einp inp_src cm vid 0 0.5
einm inm_src cm vid 0 -0.5
rinp inp_src vinp 25
rinm inm_src vinm 25

* trim code pins: 0, 8, 7, 15, each switched with CLK stopped
vlow low 0 pwl(0 0 {toff8} 0 {toff8+30p} {vdd})
vmsb msb 0 pwl(0 0 {toff0} 0 {toff0+30p} {vdd} {toff8} {vdd} {toff8+30p} 0
+ {toff7} 0 {toff7+30p} {vdd})

xbias vrefp vrefn vbn vbpa vbl vbt vcmx vdd vss vq_bias
xclk clk ph1 ph2 clkt_gen clkc ph1t ph1c ph2t ph2c vdd vss vq_clkgen
xdut vinp vinm uprev utap dprev dtap low low low msb clk clkc ph1t ph1c ph2t ph2c
+ vbn vbpa vbl vbt vcmx d vdd vss vq_slice
cd d 0 20f

* The CLK pin is the regeneration spine, as in the macro. 360 fF stands in for
* the rest of the spine: in the macro netlist its wire is about 0.32 pF, and the
* clocked gates of the other fourteen slices, not in this bench, add more.
cclk clk 0 360f
cclkc clkc 0 200f

* latch output difference, and the window times for the control block
bdiff ldiff 0 v='v(xdut.lp)-v(xdut.lm)'
vton0 ton0_node 0 {ton0}
vtoff0 toff0_node 0 {toff0}
vton8 ton8_node 0 {ton8}
vtoff8 toff8_node 0 {toff8}
vton7 ton7_node 0 {ton7}
vtoff7 toff7_node 0 {toff7}
vton15 ton15_node 0 {ton15}
vtoff15 toff15_node 0 {toff15}

.control
save v(ldiff) v(vid) v(d) v(vdd) v(vbt) v(vbl) v(vcmx) v(xdut.xp) v(xdut.xm) v(ton0_node) v(toff0_node) v(ton8_node) v(toff8_node)
+ v(ton7_node) v(toff7_node) v(ton15_node) v(toff15_node)
tran 20p 584n 0 100p

let ton0 = v(ton0_node)[0]
let toff0 = v(toff0_node)[0]
let ton8 = v(ton8_node)[0]
let toff8 = v(toff8_node)[0]
let ton7 = v(ton7_node)[0]
let toff7 = v(toff7_node)[0]
let ton15 = v(ton15_node)[0]
let toff15 = v(toff15_node)[0]

* first decision high in each window
meas tran flip0 when v(ldiff)=0.35 rise=1 from=$&ton0 to=$&toff0
meas tran flip8 when v(ldiff)=0.35 rise=1 from=$&ton8 to=$&toff8
meas tran flip7 when v(ldiff)=0.35 rise=1 from=$&ton7 to=$&toff7
meas tran flip15 when v(ldiff)=0.35 rise=1 from=$&ton15 to=$&toff15

* A decision high in the first 3 ns of a window means the threshold lies below it.
if flip0 < ton0 + 3n or flip8 < ton8 + 3n or flip7 < ton7 + 3n or flip15 < ton15 + 3n
  echo "error: a threshold lies below the start of its window"
end

* the sampling edge: the last CLK rising edge before the decision
let edge0 = floor(flip0/1n)*1n
let edge8 = floor(flip8/1n)*1n
let edge7 = floor(flip7/1n)*1n
let edge15 = floor(flip15/1n)*1n
meas tran vid0 find v(vid) at=$&edge0
meas tran vid8 find v(vid) at=$&edge8
meas tran vid7 find v(vid) at=$&edge7
meas tran vid15 find v(vid) at=$&edge15

* D follows within two cycles of each decision
let dmid = 0.5*v(vdd)[length(v(vdd))-1]
let dto0 = edge0 + 2n
let dto8 = edge8 + 2n
let dto7 = edge7 + 2n
let dto15 = edge15 + 2n
meas tran d0_time when v(d)=$&dmid rise=1 from=$&edge0 to=$&dto0
meas tran d8_time when v(d)=$&dmid rise=1 from=$&edge8 to=$&dto8
meas tran d7_time when v(d)=$&dmid rise=1 from=$&edge7 to=$&dto7
meas tran d15_time when v(d)=$&dmid rise=1 from=$&edge15 to=$&dto15

* thresholds, half a cycle of ramp back toward the last edge below
let half_cycle = 0.5m
let thr_code0_mv = (vid0 - half_cycle)*1000
let thr_code7_mv = (vid7 - half_cycle)*1000
let thr_code8_mv = (vid8 - half_cycle)*1000
let thr_code15_mv = (vid15 - half_cycle)*1000
let offset_mv = (thr_code7_mv + thr_code8_mv)/2
let step_mv = (thr_code15_mv - thr_code0_mv)/15
let range_up_mv = thr_code15_mv - offset_mv
let range_down_mv = offset_mv - thr_code0_mv
let range_mv = range_up_mv
if range_down_mv < range_up_mv
  let range_mv = range_down_mv
end
echo "thr_code0_mv = $&thr_code0_mv"
echo "thr_code7_mv = $&thr_code7_mv"
echo "thr_code8_mv = $&thr_code8_mv"
echo "thr_code15_mv = $&thr_code15_mv"
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "range_up_mv = $&range_up_mv"
echo "range_down_mv = $&range_down_mv"
echo "range_mv = $&range_mv"
echo "resolution_mv = 0.5"

* bias drift between the first and the last decision
meas tran vbt_first find v(vbt) at=$&edge0
meas tran vbt_last find v(vbt) at=$&edge15
meas tran vbl_first find v(vbl) at=$&edge0
meas tran vbl_last find v(vbl) at=$&edge15
meas tran vcmx_first find v(vcmx) at=$&edge0
meas tran vcmx_last find v(vcmx) at=$&edge15
let xcm = (v(xdut.xp) + v(xdut.xm))/2
meas tran xcm_first find xcm at=$&edge0
meas tran xcm_last find xcm at=$&edge15
let vbt_drift_mv = (vbt_last - vbt_first)*1000
let vbl_drift_mv = (vbl_last - vbl_first)*1000
let vcmx_drift_mv = (vcmx_last - vcmx_first)*1000
let xcm_drift_mv = (xcm_last - xcm_first)*1000
echo "vbt_drift_mv = $&vbt_drift_mv"
echo "vbl_drift_mv = $&vbl_drift_mv"
echo "vcmx_drift_mv = $&vcmx_drift_mv"
echo "xcm_drift_mv = $&xcm_drift_mv"
.endc
.end
