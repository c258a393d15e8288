vq_preamp with vq_trimdac: gain, settling, input capacitance, trim step and range
.param code=8

* supply, with the cells' grounds split to read their currents
vvdd vdd 0 {vdd}
vvss vss 0 0
vpreamp_ss pre_ss 0 0
vtrim_ss trim_ss 0 0

* bias lines from diode-connected units
ibn vdd vbn 10u
xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibpa vbpa vss 10u
xmbpa vbpa vbpa vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibt vdd vbt 0.82u
xmbt vbt vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* differential input about VCMX through 100 ohm, 2 LSB step across the mid-code threshold
vcmx cm 0 0.65
vid id 0 dc 0 ac 1 pwl(0 -0.075 100p -0.075 130p 0.075)
eip inp_src cm id 0 0.5
eim inm_src cm id 0 -0.5
vsense inp_src inp_sense 0
rinp inp_sense inp 100
rinm inm_src inm 100

* trim code pins, offset binary
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

xpreamp inp inm outp outm vbn vbpa vdd pre_ss vq_preamp
xtrim t0 t1 t2 t3 outp outm vbt vdd trim_ss vq_trimdac

* latch tracking pair gates and wire
vtrack_d track_d 0 {vdd-0.2}
vtrack_s track_s 0 0.3
xgatep track_d outp track_s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgatem track_d outm track_s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwirep outp 0 5f
cwirem outm 0 5f

.control
save v(outp) v(outm) i(vsense) i(vpreamp_ss) i(vtrim_ss)

* null points at the four codes
foreach c 0 7 8 15
  alterparam code=$c
  reset
  dc vid -0.2 0.2 0.5m
  let vdiff = v(outp) - v(outm)
  let vcm = (v(outp) + v(outm)) / 2
  meas dc vnull when vdiff=0
  set null_{$c} = "$&vnull"
end

* gain, common mode and currents at the code 8 null
let x1 = vnull - 2m
let x2 = vnull + 2m
meas dc vdiff_below find vdiff at=$&x1
meas dc vdiff_above find vdiff at=$&x2
meas dc vcm_null find vcm at=$&vnull
meas dc ipre find i(vpreamp_ss) at=$&vnull
meas dc itrim find i(vtrim_ss) at=$&vnull
let gain = (vdiff_above - vdiff_below) / 4m
let preamp_ua = ipre * 1e6
let trimdac_ua = itrim * 1e6
set gain = "$&gain"
set vocm_v = "$&vcm_null"
set preamp_ua = "$&preamp_ua"
set trimdac_ua = "$&trimdac_ua"

* input capacitance, differential drive, Miller part included
alterparam code=8
reset
ac lin 1 100meg 100meg
let cin = imag(i(vsense)) / (2 * pi * 100e6 * 0.5) * 1e15
set cin_ff = "$&cin"

* settling of the 2 LSB step to 1% of the step
tran 1p 1.5n
let vdiff = v(outp) - v(outm)
meas tran vdiff_start find vdiff at=99p
meas tran vdiff_end find vdiff at=1.45n
let band = vdiff_end - 0.01 * (vdiff_end - vdiff_start)
meas tran t_settled when vdiff=$&band cross=last

let settle_ps = (t_settled - 115p) * 1e12
let gain = $gain
let cin_ff = $cin_ff
let vocm_v = $vocm_v
let step_mv = ($null_8 - $null_7) * 1000
let range_lo_mv = (($null_7 + $null_8) / 2 - $null_0) * 1000
let range_hi_mv = ($null_15 - ($null_7 + $null_8) / 2) * 1000
let preamp_ua = $preamp_ua
let trimdac_ua = $trimdac_ua
print gain settle_ps cin_ff vocm_v step_mv range_lo_mv range_hi_mv preamp_ua trimdac_ua
.endc

.end
