vq_slice hysteresis: thresholds of slice 7 on a slow triangle, up and down
* The differential input rises at 0.25 mV/ns through the threshold and falls
* back at the same rate, with CLK running throughout. Each threshold is the
* input at the first sampling edge that decides the new way, less half of the
* 0.25 mV that the input moves in a cycle, so the band is the rising
* threshold less the falling one, to 0.25 mV.
* 1 Tohm on every node, since X has no DC path
.option rshunt=1e12
.param rate=0.25e6 tramp=20n tph=30n tclk=200n
.param low=-12m high=20m tup=240n
.param tpeak={tup+(high-low)/rate} tend={tpeak+(high-low)/rate}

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

* clocks, 30 ps edges through 50 ohm; the refresh runs from 30 ns, CLK from
* 200 ns, once the bias has woken at slow
vclk clk_src 0 pulse(0 {vdd} {tclk} 30p 30p 470p 1n)
vph1 ph1_src 0 pulse(0 {vdd} {tph+2.35n} 30p 30p 1.84n 4n)
vph2 ph2_src 0 pulse(0 {vdd} {tph+0.35n} 30p 30p 1.84n 4n)
rclk clk_src clk 50
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50

* triangle about the 0.6 V common mode, through 25 ohm
vid vid 0 pwl(0 {low} {tup} {low} {tpeak} {high} {tend} {low})
vcm cm 0 pwl(0 0 {tramp} 0.6)
einp inp_src cm vid 0 0.5
einm inm_src cm vid 0 -0.5
rinp inp_src vinp 25
rinm inm_src vinm 25

* trim code 8
vthi thi 0 pwl(0 0 {tramp} {vdd})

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

bdiff ldiff 0 v='v(xdut.lp)-v(xdut.lm)'
vtup tup_node 0 {tup}
vtpeak tpeak_node 0 {tpeak}
vtend tend_node 0 {tend}

.control
save v(ldiff) v(vid) v(tup_node) v(tpeak_node) v(tend_node)
* tend from the .param line: tup + 2 (high - low) / rate
tran 20p 496n 0 100p
let tup = v(tup_node)[0]
let tpeak = v(tpeak_node)[0]
let tend = v(tend_node)[0]

* first decision each way
meas tran flip_up when v(ldiff)=0.35 rise=1 from=$&tup to=$&tpeak
meas tran flip_down when v(ldiff)=-0.35 fall=1 from=$&tpeak to=$&tend
if flip_up < tup + 3n or flip_down < tpeak + 3n
  echo "error: the latch decided the new way within 3 ns of a turn"
end

* the sampling edge: the last CLK rising edge before each decision
let edge_up = floor(flip_up/1n)*1n
let edge_down = floor(flip_down/1n)*1n
meas tran vid_up find v(vid) at=$&edge_up
meas tran vid_down find v(vid) at=$&edge_down
let half_cycle = 0.125m
let threshold_up_mv = (vid_up - half_cycle)*1000
let threshold_down_mv = (vid_down + half_cycle)*1000
let band_mv = threshold_up_mv - threshold_down_mv
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "band_mv = $&band_mv"
echo "resolution_mv = 0.25"
.endc
.end
