vq_preamp and vq_trimdac in place: gain, output time constant, load drop, trim step, range and recovery
* The block sits on vq_bias with the latch held in track as its load. The
* equaliser is off (EQB high) except in the recovery transient, where EQB
* follows LCKB as in the slice: low while CLK is high, 60 ps after each edge.

* supply, with the cells' grounds split to read their currents
vvdd vdd 0 {vdd}
vvss vss 0 0
vpreamp_ss pre_ss 0 0
vtrim_ss trim_ss 0 0

* references through 5 ohm
vrefp refp_src 0 0.9
vrefn refn_src 0 0.3
rrefp refp_src vrefp 5
rrefn refn_src vrefn 5
xbias vrefp vrefn vbn vbpa vbl vbt vcmx vdd vss vq_bias
* the other fourteen slices' load gates and the line's wire
cvbpa vbpa 0 0.5p

* differential input about VCMX through 100 ohm
* The transient holds X at its ideal value for an opposite full-scale input
* at slice 14, alpha (-0.6 V - 525 mV), then steps it 250 ps after a CLK edge
* to 0.5 LSB past the threshold, alpha 37.5 mV. The next edge samples 750 ps
* after the step.
.param alpha=0.975
.param x_hold={alpha*(-0.6-0.525)} x_step={alpha*0.0375}
vid id 0 dc 0 ac 1 pwl(0 {x_hold} 5n {x_hold} 5.03n {x_step})
bip inp_src 0 v=v(vcmx)+v(id)/2
bim inm_src 0 v=v(vcmx)-v(id)/2
rinp inp_src inp 100
rinm inm_src inm 100

* trim code pins
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

xpre inp inm outp outm vbn vbpa eqb vdd pre_ss vq_preamp
xtrim t0 t1 t2 t3 outp outm vbt vdd trim_ss vq_trimdac
* wire on the outputs as the drawn slice's extraction gives it: PP and PM
* to everything but each other, and between them
cwirep outp 0 15.6f
cwirem outm 0 12.7f
cwirepm outp outm 4.9f

* latch held in track
vlck lck 0 0
vlckb lckb 0 {vdd}
vrstb rstb 0 {vdd}
veqb eqb 0 pulse({vdd} 0 0.81n 40p 40p 460p 1n)
xlat outp outm lck lckb rstb vbl lp lm vdd vss vq_latch

.control
save v(outp) v(outm) v(vbpa) v(vdd) i(vpreamp_ss) i(vtrim_ss) i(vvdd) v(eqb)
foreach temperature -40 105
  option temp=$temperature
  op
  let vdd_level = v(vdd)
  set vdd_level = "$&vdd_level"

  * null points, code 8 last for the figures below
  foreach code 0 7 15 8
    let b0 = $code % 2
    let b1 = floor($code / 2) % 2
    let b2 = floor($code / 4) % 2
    let b3 = floor($code / 8) % 2
    let level = b0 * $vdd_level
    alter vt0 dc = $&level
    let level = b1 * $vdd_level
    alter vt1 dc = $&level
    let level = b2 * $vdd_level
    alter vt2 dc = $&level
    let level = b3 * $vdd_level
    alter vt3 dc = $&level
    dc vid -0.15 0.15 0.5m
    let vdiff = v(outp) - v(outm)
    meas dc vnull when vdiff=0
    set null_{$code} = "$&vnull"
  end

  * gain, drop and currents at the code 8 null
  let x1 = vnull - 2m
  let x2 = vnull + 2m
  meas dc vdiff_below find vdiff at=$&x1
  meas dc vdiff_above find vdiff at=$&x2
  let vcm = (v(outp) + v(outm)) / 2
  meas dc vcm_null find vcm at=$&vnull
  meas dc vdd_null find v(vdd) at=$&vnull
  meas dc ipre find i(vpreamp_ss) at=$&vnull
  meas dc itrim find i(vtrim_ss) at=$&vnull
  meas dc vbpa_null find v(vbpa) at=$&vnull
  let gain = (vdiff_above - vdiff_below) / 4m
  let drop_mv = (vdd_null - vcm_null) * 1000
  let preamp_ua = ipre * 1e6
  let trimdac_ua = itrim * 1e6
  let step_mv = ($null_8 - $null_7) * 1000
  let range_lo_mv = (($null_7 + $null_8) / 2 - $null_0) * 1000
  let range_hi_mv = ($null_15 - ($null_7 + $null_8) / 2) * 1000
  set gain_v = "$&gain"
  set drop_mv_v = "$&drop_mv"
  set vbpa_null_v = "$&vbpa_null"
  set step_mv_v = "$&step_mv"
  set range_lo_mv_v = "$&range_lo_mv"
  set range_hi_mv_v = "$&range_hi_mv"
  set preamp_ua_v = "$&preamp_ua"
  set trimdac_ua_v = "$&trimdac_ua"

  * output time constant from the differential bandwidth
  alter vid dc = $&vnull
  op
  ac dec 40 1meg 100g
  let hdiff = mag(v(outp) - v(outm))
  let h3 = hdiff[0] / sqrt(2)
  meas ac f3db when hdiff=$&h3 fall=1
  let tau_ps = 1e12 / (2 * pi * f3db)
  set tau_ps_v = "$&tau_ps"

  * recovery at the sampling edge after an opposite full-scale hold
  let x_step = 0.975 * 37.5m
  alter vid dc = $&x_step
  op
  let settled = v(outp) - v(outm)
  let settled_mv = settled * 1000
  set settled_mv_v = "$&settled_mv"
  alter vid dc = 0
  tran 2p 5.8n 4n
  let vdiff_tran = v(outp) - v(outm)
  meas tran edge_diff find vdiff_tran at=5.75n
  let edge_mv = edge_diff * 1000
  let recovery = edge_mv / $settled_mv_v

  echo "temp = $temperature"
  echo "gain = $gain_v"
  echo "drop_mv = $drop_mv_v"
  echo "vbpa_null = $vbpa_null_v"
  echo "step_mv = $step_mv_v"
  echo "range_lo_mv = $range_lo_mv_v"
  echo "range_hi_mv = $range_hi_mv_v"
  echo "preamp_ua = $preamp_ua_v"
  echo "trimdac_ua = $trimdac_ua_v"
  echo "tau_ps = $tau_ps_v"
  echo "settled_mv = $settled_mv_v"
  echo "edge_mv = $&edge_mv"
  echo "recovery = $&recovery"
end
.endc

.end
