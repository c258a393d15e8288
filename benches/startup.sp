vq_bias start-up after a supply ramp, against a copy started by force

.param ramp=20n
.param tsettle=1.5u

* ramped supply and references
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vrefp refp_src 0 pwl(0 0 {ramp} 0.9)
vrefn refn_src 0 pwl(0 0 {ramp} 0.3)
rrefp refp_src vrefp 5
rrefn refn_src vrefn 5

xdut vrefp vrefn vbn vbpa vbl vbt vcmx vdd vss vq_bias

* column loads: four real gates on each line, the rest of the gates and 1 pF of wire as one cap
vnfix nfix 0 0.3
vtfix tfix 0 0.5
vpfix pfix 0 pwl(0 0 {ramp} 0.8)

* VBN: about 600 unit gates (4.5 pF)
xn1 nfix vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 nfix vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 nfix vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 nfix vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvbn vbn 0 5.46p

* VBT: 225 trim unit gates (3.5 pF)
xt1 tfix vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2 tfix vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt3 tfix vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt4 tfix vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cvbt vbt 0 4.42p

* VBL: 300 latch tail unit gates (2.3 pF)
xl1 nfix vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 nfix vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 nfix vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 nfix vbl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvbl vbl 0 3.26p

* VBPA: preamplifier load gates and wire, 0.5 pF; drains ramp so no junction is forward biased
xa1 pfix vbpa vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2 pfix vbpa vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 pfix vbpa vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa4 pfix vbpa vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cvbpa vbpa 0 0.49p

* VCMX: subtractor bottom plates and wire
cvcmx vcmx 0 1p

* forced copy: steady supply, operating point steered into the working state
vvddf vddf 0 {vdd}
vrefpf refpf_src 0 0.9
vrefnf refnf_src 0 0.3
rrefpf refpf_src vrefpf 5
rrefnf refnf_src vrefnf 5
xforced vrefpf vrefnf fvbn fvbpa fvbl fvbt fvcmx vddf vss vq_bias
cfvbn fvbn 0 6p
cfvbt fvbt 0 4.5p
cfvbl fvbl 0 3.3p
cfvbpa fvbpa 0 0.5p
cfvcmx fvcmx 0 1p
.nodeset v(xforced.cgmn)=0.4 v(xforced.cgmx)={vdd-0.6} v(xforced.xcore.start)=0

* the step limit follows the ramp; the slow ramp needs no finer grid than 20 ns
.tran 1n {0.98*ramp+tsettle} 0 {max(1n, ramp/1000)}

.control
save v(vdd) v(vbn) v(vbpa) v(vbl) v(vbt) v(vcmx) v(fvbn) v(fvbpa) v(fvbl) v(fvbt) v(fvcmx)
save @n.xdut.xcore.xmc3.nsg13_lv_pmos[ids] @n.xforced.xcore.xmc3.nsg13_lv_pmos[ids]
run

let core = abs(@n.xdut.xcore.xmc3.nsg13_lv_pmos[ids])
let fcore = abs(@n.xforced.xcore.xmc3.nsg13_lv_pmos[ids])
let last = length(time) - 1
let tend = time[last]
let tfinal = tend - 100n
let vdd_final = v(vdd)[last]
let vdd_98 = 0.98 * vdd_final
meas tran t98 when v(vdd)=$&vdd_98 rise=1

* final values: last 100 ns of each copy
meas tran core_a avg core from=$&tfinal to=$&tend
meas tran vbn_v avg v(vbn) from=$&tfinal to=$&tend
meas tran vbpa_v avg v(vbpa) from=$&tfinal to=$&tend
meas tran vbl_v avg v(vbl) from=$&tfinal to=$&tend
meas tran vbt_v avg v(vbt) from=$&tfinal to=$&tend
meas tran vcmx_v avg v(vcmx) from=$&tfinal to=$&tend
meas tran fcore_a avg fcore from=$&tfinal to=$&tend
meas tran fvbn_v avg v(fvbn) from=$&tfinal to=$&tend
meas tran fvbpa_v avg v(fvbpa) from=$&tfinal to=$&tend
meas tran fvbl_v avg v(fvbl) from=$&tfinal to=$&tend
meas tran fvbt_v avg v(fvbt) from=$&tfinal to=$&tend
meas tran fvcmx_v avg v(fvcmx) from=$&tfinal to=$&tend

let core_landed_ua = core_a * 1e6
let core_forced_ua = fcore_a * 1e6
let core_forced_start_ua = fcore[0] * 1e6
echo core_landed_ua = $&core_landed_ua
echo core_forced_ua = $&core_forced_ua
echo core_forced_start_ua = $&core_forced_start_ua

* The forced copy must hold the state it was steered into, or it is no reference.
let drift = abs(fcore[0] / fcore_a - 1)
if drift > 0.02
  echo Error: the forced copy moved from $&core_forced_start_ua uA to $&core_forced_ua uA
end

* landed state within 25 % of the forced one, else the run is void
let worst = abs(core_a / fcore_a - 1)
let gap = abs(vbn_v / fvbn_v - 1)
if gap > worst
  let worst = gap
end
let gap = abs(vbpa_v / fvbpa_v - 1)
if gap > worst
  let worst = gap
end
let gap = abs(vbl_v / fvbl_v - 1)
if gap > worst
  let worst = gap
end
let gap = abs(vbt_v / fvbt_v - 1)
if gap > worst
  let worst = gap
end
let gap = abs(vcmx_v / fvcmx_v - 1)
if gap > worst
  let worst = gap
end
let landed_gap_pct = worst * 100
echo landed_gap_pct = $&landed_gap_pct
if worst > 0.25
  echo Error: the bias landed $&landed_gap_pct % away from its forced operating point
end

* last sample outside the 2 % band on any line or the core current
* A vector product rather than meas when, which finds nothing on a line that never
* crosses the band edge.
let outside = abs(core - core_a) gt 0.02 * core_a
let settled = vecmax(outside * time)
let outside = abs(v(vbn) - vbn_v) gt 0.02 * vbn_v
let settled = max(settled, vecmax(outside * time))
let outside = abs(v(vbpa) - vbpa_v) gt 0.02 * vbpa_v
let settled = max(settled, vecmax(outside * time))
let outside = abs(v(vbl) - vbl_v) gt 0.02 * vbl_v
let settled = max(settled, vecmax(outside * time))
let outside = abs(v(vbt) - vbt_v) gt 0.02 * vbt_v
let settled = max(settled, vecmax(outside * time))
let outside = abs(v(vcmx) - vcmx_v) gt 0.02 * vcmx_v
let settled = max(settled, vecmax(outside * time))
let settle_ns = max(settled - t98, 0) * 1e9
echo settle_ns = $&settle_ns
.endc
.end
