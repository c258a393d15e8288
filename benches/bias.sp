vq_bias wake-up after a fast supply ramp

.param ramp=20n

* supplies: the block ramps with no initial conditions, test loads on their own supply
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vvddl vddl 0 pwl(0 0 {ramp} {vdd})

* ladder ends through the reference buffer
vrefp refp_src 0 0.9
vrefn refn_src 0 0.3
rrefp refp_src vrefp 5
rrefn refn_src vrefn 5

xdut vrefp vrefn vbn vbpa vbl vbt vcmx vdd vss vq_bias

* test units: drains held by 0 V sources so each unit current can be read
vnfix nfix 0 0.4
vntest nfix ntest 0
xntest ntest vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtfix tfix 0 0.5
vttest tfix ttest 0
xttest ttest vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vltest nfix ltest 0
xltest ltest vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* column loads: four real gates on each line, the rest of the gates and the wire as one cap
* VBN: about 600 unit gates (4.5 pF) plus 1 pF
xn1 nfix vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 nfix vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 nfix vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 nfix vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvbn vbn 0 5.46p

* VBT: 225 trim unit gates (3.5 pF) plus 1 pF
xt1 tfix vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2 tfix vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt3 tfix vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt4 tfix vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cvbt vbt 0 4.42p

* VBL: 420 latch tail unit gates (3.2 pF) plus 1 pF
xl1 nfix vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 nfix vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 nfix vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 nfix vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvbl vbl 0 4.17p

* VBPA: preamplifier load gates and wire, 0.5 pF
vpfix pfix 0 0.8
xa1 pfix vbpa vddl vddl sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2 pfix vbpa vddl vddl sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 pfix vbpa vddl vddl sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa4 pfix vbpa vddl vddl sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cvbpa vbpa 0 0.49p

* VCMX: subtractor bottom plates and wire, 1 pF
cvcmx vcmx 0 1p

.tran 1n 1.5u

* ngspice leaves .meas param lines failed when the deck runs from .control, so every
* figure is measured and printed here; the thresholds need the measured final values
.control
run

meas tran vbn_unit_a avg i(vntest) from=1.4u to=1.5u
meas tran vbt_unit_a avg i(vttest) from=1.4u to=1.5u
meas tran vbl_unit_a avg i(vltest) from=1.4u to=1.5u
meas tran vbl_v avg v(vbl) from=1.4u to=1.5u
meas tran vbpa_v avg v(vbpa) from=1.4u to=1.5u
meas tran vcmx_v avg v(vcmx) from=1.4u to=1.5u
meas tran vbn_v avg v(vbn) from=1.4u to=1.5u
meas tran vbt_v avg v(vbt) from=1.4u to=1.5u
meas tran vdd_v avg v(vdd) from=1.4u to=1.5u
meas tran replica_v avg v(xdut.xswing.rep) from=1.4u to=1.5u
meas tran supply_a avg i(vvdd) from=1.4u to=1.5u

let vbn_unit_ua = vbn_unit_a * 1e6
let vbt_unit_ua = vbt_unit_a * 1e6
let vbl_unit_ua = vbl_unit_a * 1e6
let replica_swing_mv = (vdd_v - replica_v) * 1000
let supply_ua = -supply_a * 1e6
echo vbn_unit_ua = $&vbn_unit_ua
echo vbt_unit_ua = $&vbt_unit_ua
echo vbl_unit_ua = $&vbl_unit_ua
echo replica_swing_mv = $&replica_swing_mv
echo supply_ua = $&supply_ua

let threshold = 0.9 * vbn_unit_a
meas tran startup_s when i(vntest)=$&threshold rise=1
let startup_ns = startup_s * 1e9
echo startup_ns = $&startup_ns

* settling: last sample of each line outside 2 % of its final value
* The band test is a vector product rather than meas when, which finds nothing on a line
* that never crosses the upper band edge and then leaves the figure unset.
let outside = abs(v(vbn) - vbn_v) gt 0.02 * vbn_v
let settle_vbn_ns = vecmax(outside * time) * 1e9
let outside = abs(v(vbpa) - vbpa_v) gt 0.02 * vbpa_v
let settle_vbpa_ns = vecmax(outside * time) * 1e9
let outside = abs(v(vbl) - vbl_v) gt 0.02 * vbl_v
let settle_vbl_ns = vecmax(outside * time) * 1e9
let outside = abs(v(vbt) - vbt_v) gt 0.02 * vbt_v
let settle_vbt_ns = vecmax(outside * time) * 1e9
let outside = abs(v(vcmx) - vcmx_v) gt 0.02 * vcmx_v
let settle_vcmx_ns = vecmax(outside * time) * 1e9
echo settle_vbn_ns = $&settle_vbn_ns
echo settle_vbpa_ns = $&settle_vbpa_ns
echo settle_vbl_ns = $&settle_vbl_ns
echo settle_vbt_ns = $&settle_vbt_ns
echo settle_vcmx_ns = $&settle_vcmx_ns

let settle_ns = settle_vbl_ns
if settle_vbt_ns > settle_ns
  let settle_ns = settle_vbt_ns
end
if settle_vcmx_ns > settle_ns
  let settle_ns = settle_vcmx_ns
end
echo settle_ns = $&settle_ns
.endc
.end
