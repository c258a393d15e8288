vq_subtractor refresh fixed point, tracking gain, gate resistance and the X error at a 20 MHz crossing
* k is the gain of the refresh's fixed point, X = VCMX + k (VIN - TAP), read
* from two pairs held at a constant input: one at full scale and one 50 mV
* from the threshold. Alpha comes from a pair under a full-scale 20 MHz tone,
* across the PH1 windows, and the same pair gives the X error where the
* input crosses the tap. The residual is the estimate R x Cpb x dVIN/dt, with
* Cpb taken from k and Cb, and R the input and X gates in series.
.param vcmx=0.80 ftone=20meg amplitude=0.3 near=0.05

* supply
vvdd vdd 0 {vdd}
vvss vss 0 0

* DC sweep driver
* One source sets every common level, mapped onto each gate's range: input and
* tap 0.25 to 0.95 V, VCMX side VCMX +- 0.1 V, X side VCMX +- 0.3 V (X swings
* with VIN - TAP during PH2, by the full single-ended amplitude at slice 7).
vsweep sweep 0 0
bcmin cmin 0 v='0.25 + 0.7 * v(sweep)'
bcmv cmv 0 v='vcmx - 0.1 + 0.2 * v(sweep)'
bcmx cmx 0 v='vcmx - 0.3 + 0.6 * v(sweep)'

* input and tap gates in series, both phases on, 10 mV across the pair
vinhi vin_a cmin 5m
vtaplo cmin tap_a 5m
vcmx_a vcmx_ain 0 {vcmx}
xin vin_a tap_a vcmx_ain x_a vdd 0 vdd 0 vdd vss vq_subtractor

* VCMX and X gates in series, one instance for each range
vcmvhi vcmx_v cmv 5m
vxvlo cmv x_v 5m
vin_v vin_vin 0 0.6
xvc vin_vin vin_vin vcmx_v x_v vdd 0 vdd 0 vdd vss vq_subtractor
vcmxhi vcmx_x cmx 5m
vxxlo cmx x_x 5m
vin_x vin_xin 0 0.6
xxs vin_xin vin_xin vcmx_x x_x vdd 0 vdd 0 vdd vss vq_subtractor

* Cb alone, ramped at 10 mV/ns
xcbref cbtop 0 cap_cmim w=13.5e-6 l=13.5e-6 m=1
vcbref cbtop 0 pwl(0 0 200n 2)

* common lines
vtap tap 0 0.6
vvcmx vcmx_src 0 {vcmx}
rvcmx vcmx_src vcmx 100

* preamplifier bias from diode-connected units
ibn vdd vbn 10u
xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibpa vbpa vss 10u
xmbpa vbpa vbpa vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* refresh phases, 30 ps edges through 50 ohm
vph1 ph1_src 0 pulse(0 {vdd} 2.35n 30p 30p 1.84n 4n)
vph1b ph1b_src 0 pulse({vdd} 0 2.35n 30p 30p 1.84n 4n)
vph2 ph2_src 0 pulse(0 {vdd} 0.35n 30p 30p 1.84n 4n)
vph2b ph2b_src 0 pulse({vdd} 0 0.35n 30p 30p 1.84n 4n)
rph1 ph1_src ph1 50
rph1b ph1b_src ph1b 50
rph2 ph2_src ph2 50
rph2b ph2b_src ph2b 50

* full-scale tone through 25 ohm
* The phase puts a rising zero crossing, the steepest point, at the PH2 end at 62.2 ns.
vinp inp_src 0 sin(0.6 {amplitude} {ftone} 0 0 -87.84)
vinm inm_src 0 sin(0.6 {-amplitude} {ftone} 0 0 -87.84)
rinp inp_src vinp 25
rinm inm_src vinm 25
xsp vinp tap vcmx xp ph1 ph1b ph2 ph2b vdd vss vq_subtractor
xsm vinm tap vcmx xm ph1 ph1b ph2 ph2b vdd vss vq_subtractor
xpre xp xm pp pm vbn vbpa vdd vdd vss vq_preamp

* constant input at full scale
vfp fp_src 0 {0.6 + amplitude}
vfm fm_src 0 {0.6 - amplitude}
rfp fp_src vfp 25
rfm fm_src vfm 25
xsfp vfp tap vcmx xfp ph1 ph1b ph2 ph2b vdd vss vq_subtractor
xsfm vfm tap vcmx xfm ph1 ph1b ph2 ph2b vdd vss vq_subtractor
xpref xfp xfm fpp fpm vbn vbpa vdd vdd vss vq_preamp

* constant input near the threshold
vnp np_src 0 {0.6 + near}
vnm nm_src 0 {0.6 - near}
rnp np_src vnp 25
rnm nm_src vnm 25
xsnp vnp tap vcmx xnp ph1 ph1b ph2 ph2b vdd vss vq_subtractor
xsnm vnm tap vcmx xnm ph1 ph1b ph2 ph2b vdd vss vq_subtractor
xpren xnp xnm npp npm vbn vbpa vdd vdd vss vq_preamp

* the near pair again, X preset 20 mV off its fixed point on each side
xsep vnp tap vcmx xep ph1 ph1b ph2 ph2b vdd vss vq_subtractor
xsem vnm tap vcmx xem ph1 ph1b ph2 ph2b vdd vss vq_subtractor
xpree xep xem epp epm vbn vbpa vdd vdd vss vq_preamp

* latch and trim DAC inputs, X wire as in the slice
cpp pp 0 10f
cpm pm 0 10f
cfpp fpp 0 10f
cfpm fpm 0 10f
cnpp npp 0 10f
cnpm npm 0 10f
cepp epp 0 10f
cepm epm 0 10f
cwxp xp 0 2f
cwxm xm 0 2f
cwxfp xfp 0 2f
cwxfm xfm 0 2f
cwxnp xnp 0 2f
cwxnm xnm 0 2f
cwxep xep 0 2f
cwxem xem 0 2f

* X preset near its fixed point with k = 0.975, buckets at their PH1 charge
* Without the bucket presets the first PH2 dumps the floating plates' operating
* point onto X, and at slow its common mode takes over 200 ns to come back.
.ic v(xp)={vcmx - 0.975 * amplitude} v(xm)={vcmx + 0.975 * amplitude}
.ic v(xfp)={vcmx + 0.975 * amplitude} v(xfm)={vcmx - 0.975 * amplitude}
.ic v(xnp)={vcmx + 0.975 * near} v(xnm)={vcmx - 0.975 * near}
.ic v(xep)={vcmx + 0.975 * near + 0.02} v(xem)={vcmx - 0.975 * near - 0.02}
.ic v(xsep.a)=0.6 v(xsem.a)=0.6 v(xsep.b)={vcmx} v(xsem.b)={vcmx}
.ic v(xsp.a)=0.6 v(xsm.a)=0.6 v(xsfp.a)=0.6 v(xsfm.a)=0.6 v(xsnp.a)=0.6 v(xsnm.a)=0.6
.ic v(xsp.b)={vcmx} v(xsm.b)={vcmx} v(xsfp.b)={vcmx} v(xsfm.b)={vcmx} v(xsnp.b)={vcmx} v(xsnm.b)={vcmx}

* With both phases low at t = 0 the bucket and X nodes float, and at -40 C the
* operating point fails gmin stepping. A 1 pA/V shunt on every node gives them
* a DC solution and moves X by under 0.1 mV over a hold.
.option rshunt=1e12

.control
set noaskquit

* gate area on each phase line, one subtractor
* The sums name vq_subtractor's devices, so a switch added on a phase line must be added here.
let gate_area_um2_ph1 = @n.xsp.xmn1.nsg13_lv_nmos[w] * @n.xsp.xmn1.nsg13_lv_nmos[l] * 1e12
let gate_area_um2_ph1b = (@n.xsp.xmp1.nsg13_lv_pmos[w] * @n.xsp.xmp1.nsg13_lv_pmos[l] + @n.xsp.xmp3.nsg13_lv_pmos[w] * @n.xsp.xmp3.nsg13_lv_pmos[l]) * 1e12
let gate_area_um2_ph2 = (@n.xsp.xmn2.nsg13_lv_nmos[w] * @n.xsp.xmn2.nsg13_lv_nmos[l] + @n.xsp.xmn4.nsg13_lv_nmos[w] * @n.xsp.xmn4.nsg13_lv_nmos[l]) * 1e12
let gate_area_um2_ph2b = (@n.xsp.xmp2.nsg13_lv_pmos[w] * @n.xsp.xmp2.nsg13_lv_pmos[l] + @n.xsp.xmp4.nsg13_lv_pmos[w] * @n.xsp.xmp4.nsg13_lv_pmos[l]) * 1e12
echo gate_area_um2_ph1 = $&gate_area_um2_ph1
echo gate_area_um2_ph1b = $&gate_area_um2_ph1b
echo gate_area_um2_ph2 = $&gate_area_um2_ph2
echo gate_area_um2_ph2b = $&gate_area_um2_ph2b

dc vsweep 0 1 0.01
let current_in = -i(vinhi)
let current_vc = -i(vcmvhi)
let current_x = -i(vcmxhi)
let r_input = (v(vin_a) - v(xin.a)) / current_in
let r_tap = (v(xin.a) - v(tap_a)) / current_in
let r_vcmx = (v(vcmx_v) - v(xvc.b)) / current_vc
let r_x = (v(xxs.b) - v(x_x)) / current_x
let ron_input_kohm = vecmax(r_input) / 1000
let ron_tap_kohm = vecmax(r_tap) / 1000
let ron_vcmx_kohm = vecmax(r_vcmx) / 1000
let ron_x_kohm = vecmax(r_x) / 1000
let ron_max_kohm = ron_input_kohm
if ron_tap_kohm > ron_max_kohm
  let ron_max_kohm = ron_tap_kohm
end
if ron_vcmx_kohm > ron_max_kohm
  let ron_max_kohm = ron_vcmx_kohm
end
if ron_x_kohm > ron_max_kohm
  let ron_max_kohm = ron_x_kohm
end

* level at each maximum
let ron_input_at_v = vecmax((r_input ge vecmax(r_input)) * v(cmin))
let ron_tap_at_v = vecmax((r_tap ge vecmax(r_tap)) * v(cmin))
let ron_x_at_v = vecmax((r_x ge vecmax(r_x)) * v(cmx))
echo ron_input_kohm = $&ron_input_kohm
echo ron_tap_kohm = $&ron_tap_kohm
echo ron_vcmx_kohm = $&ron_vcmx_kohm
echo ron_x_kohm = $&ron_x_kohm
echo ron_max_kohm = $&ron_max_kohm
echo ron_input_at_v = $&ron_input_at_v
echo ron_tap_at_v = $&ron_tap_at_v
echo ron_x_at_v = $&ron_x_at_v
set ron_input = $&ron_input_kohm
set ron_x = $&ron_x_kohm

tran 20p 200n

* samples on a uniform 20 ps grid
let cb_current = -i(vcbref)
let x_pair = v(xp) - v(xm)
let in_pair = v(vinp) - v(vinm)
let x_full = v(xfp) - v(xfm)
let x_near = v(xnp) - v(xnm)
let x_offset = v(xep) - v(xem) - x_near
let input_gate_drop = v(vinp) - v(xsp.a)
let x_gate_drop = v(xsp.b) - v(xp)
linearize x_pair in_pair x_full x_near x_offset cb_current input_gate_drop x_gate_drop
let grid = time[1] - time[0]

let n_start = floor(20n / grid + 0.5)
let n_stop = floor(180n / grid + 0.5)
let cb_ff = mean(cb_current[n_start,n_stop]) / 1e7 * 1e15
echo cb_ff = $&cb_ff
set cb_ff = $&cb_ff

* fixed point, read at the end of the last PH1, when X has been held
* The near pair converges slowest (about ten refreshes a decade at slow), so
* its change over the last refresh is printed beside it.
let n_end = floor(196.3n / grid + 0.5)
let n_prev = floor(192.3n / grid + 0.5)
let k = x_full[n_end] / (2 * 0.3)
let k_near = x_near[n_end] / (2 * 0.05)
let k_near_drift = (x_near[n_end] - x_near[n_prev]) / (2 * 0.05)
echo k = $&k
echo k_near = $&k_near
echo k_near_drift = $&k_near_drift

* share of an error on X removed a refresh, from the offset pair's distance to
* the near pair, after the first refresh and four refreshes later
let n_first = floor(4.3n / grid + 0.5)
let n_fifth = floor(20.3n / grid + 0.5)
let convergence = 1 - (x_offset[n_fifth] / x_offset[n_first]) ^ 0.25
echo convergence = $&convergence

* hold-phase gain: differential X against differential input across the PH1
* window (X isolated) with the largest input step, 50 to 100 ns
let alpha_tran = 0
let input_step = 0
let period = 12
while period < 24
  let n_start = floor((2.3n + 4n * period) / grid + 0.5)
  let n_stop = floor((4.3n + 4n * period) / grid + 0.5)
  let step = in_pair[n_stop] - in_pair[n_start]
  if abs(step) > input_step
    let input_step = abs(step)
    let alpha_tran = (x_pair[n_stop] - x_pair[n_start]) / step
  end
  let period = period + 1
end
echo alpha_tran = $&alpha_tran
let memory = alpha_tran - k
let memory_near = alpha_tran - k_near
echo memory = $&memory
echo memory_near = $&memory_near

* memory near the threshold, in steps: the share of an input move that X
* carries, summed over the refreshes that remove it
let memory_steps = memory_near / convergence
echo memory_steps = $&memory_steps

* X error at the end of each PH2, 50 to 100 ns
* The largest error is mostly the gain k below one, which leaves the threshold
* alone. The error at the PH2 end where the input crosses the tap (62.2 ns) is
* what slice 7 sees as a threshold shift.
let x_error_mv = 0
let input_drop_mv = 0
let series_drop_mv = 0
let period = 12
while period < 25
  let n = floor((2.2n + 4n * period) / grid + 0.5)
  let error = abs(x_pair[n] - in_pair[n]) * 1000
  if error > x_error_mv
    let x_error_mv = error
  end
  let drop = abs(input_gate_drop[n]) * 1000
  if drop > input_drop_mv
    let input_drop_mv = drop
  end
  let drop = abs(input_gate_drop[n] + x_gate_drop[n]) * 1000
  if drop > series_drop_mv
    let series_drop_mv = drop
  end
  let period = period + 1
end
let n = floor(62.2n / grid + 0.5)
let x_error_crossing_mv = (x_pair[n] - in_pair[n]) * 1000
echo x_error_mv = $&x_error_mv
echo x_error_crossing_mv = $&x_error_crossing_mv
echo input_drop_mv = $&input_drop_mv
echo series_drop_mv = $&series_drop_mv

* residual at the steepest point of the tone, one side
let cpb_ff = $cb_ff * (1 - k) / k
let slope = 2 * 3.14159265 * 20e6 * 0.3
let residual_mv = ($ron_input + $ron_x) * 1e3 * cpb_ff * 1e-15 * slope * 1000
echo cpb_ff = $&cpb_ff
echo residual_mv = $&residual_mv
.endc
.end
