vq_slice input-referred noise of the preamplifier and tracking latch, .noise estimate
* Slice 7 at trim code 8 with vq_bias, clocks held so the latch tracks, and
* the input at 0 V differential, a few mV from the threshold. The output is
* the latch difference lp - lm, and its noise is referred to the input through
* the whole gain, alpha included.
* 1 Tohm on every node, since X has no DC path
.option rshunt=1e12

* KLU gives wrong .noise results, so the sparse solver is named here.
.option sparse

* supply and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp refp_src 0 0.9
vrefn refn_src 0 0.3
rrefp refp_src vrefp 5
rrefn refn_src vrefn 5

* ladder taps 7 and 8 of each string
vuprev uprev_src 0 0.5625
vdprev dprev_src 0 0.6375
ruprev uprev_src uprev 5
rdprev dprev_src dprev 5
vutap utap_src 0 0.6
vdtap dtap_src 0 0.6
rutap utap_src utap 5
rdtap dtap_src dtap 5

* clocks held in track: CLK low gives LCK low, LCKB high, RSTB high
* PH1 stays on, as between refreshes, so the bucket plates sit on the tap and
* VCMX. With both phases off the plates float and the operating point fails at
* slow. PH2 is off, so X sees only Cc and the bench resistor.
vclkt clkt 0 0
vclkc clkc 0 {vdd}
vph1t ph1t 0 {vdd}
vph1c ph1c 0 0
vph2t ph2t 0 0
vph2c ph2c 0 {vdd}

* input: one differential source about the 0.6 V common mode
vin vid 0 dc 0 ac 1
vcm cm 0 0.6
einp vinp cm vid 0 0.5
einm vinm cm vid 0 -0.5

* trim code 8
vthi thi 0 {vdd}

xbias vrefp vrefn vbn vbpa vbl vbt vcmx vdd vss vq_bias
xdut vinp vinm uprev utap dprev dtap 0 0 0 thi clkt clkc ph1t ph1c ph2t ph2c
+ vbn vbpa vbl vbt vcmx d vdd vss vq_slice
cd d 0 20f

* X nodes held at VCMX for the operating point
* The refresh has no DC path, so each X node gets a 100 Mohm bench resistor to
* VCMX with noisy=0, checked silent below. With Cc near 0.5 pF its corner is
* near 3 kHz. It is not larger because junction leakage at 105 C moves X by
* about 70 mV through 1 Gohm.
rxp xdut.xp vcmx 100meg noisy=0
rxm xdut.xm vcmx 100meg noisy=0

* differences: X, preamplifier output, latch output
ex xdiff 0 xdut.xp xdut.xm 1
epre prediff 0 xdut.pp xdut.pm 1
eout outdiff 0 xdut.lp xdut.lm 1

* rppd probe at the latch load's size and current
iprobe 0 probe dc 100u ac 1
xrprobe probe 0 0 rppd w=0.5u l=6.6u m=1 b=0

* silent resistor probe, same kind as the X node resistors
iquiet 0 quiet dc 1p ac 1
rquiet quiet 0 100meg noisy=0

btemp tempc 0 v=temper

.control

* operating point and bias lines
op
let vdd_v = v(vdd)
let vbn_v = v(vbn)
let vbl_v = v(vbl)
let vbt_v = v(vbt)
let vbpa_v = v(vbpa)
let vcmx_v = v(vcmx)
let xcm_v = (v(xdut.xp) + v(xdut.xm))/2
let pre_cm_v = (v(xdut.pp) + v(xdut.pm))/2
let latch_drop_v = vdd_v - (v(xdut.lp) + v(xdut.lm))/2
let latch_offset_mv = v(outdiff)*1000
let temp_c = v(tempc)
echo "vbn_v = $&vbn_v"
echo "vbl_v = $&vbl_v"
echo "vbt_v = $&vbt_v"
echo "vbpa_v = $&vbpa_v"
echo "vcmx_v = $&vcmx_v"
echo "xcm_v = $&xcm_v"
echo "pre_cm_v = $&pre_cm_v"
echo "latch_drop_v = $&latch_drop_v"
echo "latch_offset_mv = $&latch_offset_mv"
echo "temp_c = $&temp_c"

set temp_text = "$&temp_c"

* A dead bias or a railed node means the operating point failed.
let bias_ok = 1
if vbn_v < 0.25 or vbn_v > 0.75
  let bias_ok = 0
end
if vbl_v < 0.25 or vbl_v > 0.75
  let bias_ok = 0
end
if vbt_v < 0.25 or vbt_v > 0.75
  let bias_ok = 0
end
if vbpa_v < 0.05 or vbpa_v > vdd_v - 0.25
  let bias_ok = 0
end
if vcmx_v < 0.5 or vcmx_v > vdd_v - 0.2
  let bias_ok = 0
end
if abs(xcm_v - vcmx_v) > 20m
  let bias_ok = 0
end
if latch_drop_v < 0.2 or latch_drop_v > 0.5
  let bias_ok = 0
end
if bias_ok = 1
  echo "bias_ok = 1"
else
  echo "error: operating point out of range, the bias did not start"
end

* gains and tracking bandwidth
ac dec 20 10k 100g
let gain = mag(v(outdiff))
let x_gain = mag(v(xdiff))
let pre_path = mag(v(prediff))
let rprobe = mag(v(probe))
meas ac gain_mid find gain at=1meg
meas ac alpha find x_gain at=1meg
meas ac pre_path_mid find pre_path at=1meg
meas ac rprobe_ohm find rprobe at=1g
let gain_3db = gain_mid/sqrt(2)
meas ac bandwidth_hz when gain=gain_3db fall=1
let preamp_gain = pre_path_mid/alpha
let latch_gain = gain_mid/pre_path_mid
let bandwidth_ghz = bandwidth_hz/1e9
let band_top = 10*bandwidth_hz
let band_top_ghz = band_top/1e9
echo "alpha = $&alpha"
echo "preamp_gain = $&preamp_gain"
echo "latch_gain = $&latch_gain"
echo "gain_mid = $&gain_mid"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "band_top_ghz = $&band_top_ghz"
set gain_text = "$&gain_mid"
set pre_path_text = "$&pre_path_mid"
set band_top_text = "$&band_top"
set rprobe_text = "$&rprobe_ohm"

* latch transfer on the noise grid
ac dec 20 10k $band_top_text
let latch_h2 = mag(v(outdiff)/v(prediff))^2
set latch_plot = $curplot

* Integrate from 10 kHz, a decade above the X resistor's corner and far below
* the 20 MHz signal band, so flicker noise is counted, to ten times the tracking
* bandwidth of VIN to the latch output. The latch output pole sets the noise
* bandwidth, and a few percent of the output noise power lies above that edge.
noise v(outdiff) vin dec 20 10k $band_top_text
let output_noise_mv = onoise_total*1000
let input_noise_mv = output_noise_mv/$gain_text
echo "output_noise_mv = $&output_noise_mv"
echo ".noise estimate, slice 7 in track, referred to VIN through the gain $gain_text from 10 kHz to $band_top_text Hz"
echo "input_noise_mv = $&input_noise_mv"
set input_noise_text = "$&input_noise_mv"

* preamplifier share: its output noise through the latch transfer
noise v(prediff) vin dec 20 10k $band_top_text
setplot previous
let pre_power = integ(onoise_spectrum^2*{$latch_plot}.latch_h2)
let preamp_noise_mv = sqrt(pre_power[length(pre_power)-1])*1000/$gain_text
let latch_noise_mv = sqrt($input_noise_text^2 - preamp_noise_mv^2)
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "latch_noise_mv = $&latch_noise_mv"

* rppd probe against 4kTR at 1 GHz, where flicker noise is gone
noise v(probe) iprobe lin 2 1g 1.1g
setplot previous
let rppd_density = onoise_spectrum[0]
let thermal_density = sqrt(4*1.380649e-23*($temp_text + 273.15)*$rprobe_text)
let rppd_ratio = (rppd_density/thermal_density)^2
echo "rppd_ratio = $&rppd_ratio"
if rppd_ratio > 0.667 and rppd_ratio < 1.5
  echo "rppd_noise_ok = 1"
else
  echo "error: the rppd probe gives $&rppd_ratio of 4kTR, so .noise misses the kit's resistors"
end

* noisy=0 probe against 4kTR
noise v(quiet) iquiet lin 2 1meg 1.1meg
setplot previous
let quiet_density = onoise_spectrum[0]
let quiet_ratio = quiet_density/sqrt(4*1.380649e-23*($temp_text + 273.15)*100meg)
echo "quiet_ratio = $&quiet_ratio"
if quiet_ratio < 1e-3
  echo "quiet_noise_ok = 1"
else
  echo "error: the noisy=0 resistor makes noise, so the X node resistors add to the figure"
end
.endc
.end
