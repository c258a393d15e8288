vq_latch output node with the converter on it, small-signal admittance at balance
* Clocks held in the regeneration state. A differential AC current into the
* outputs gives each side's admittance: the imaginary part over omega is the
* node capacitance, and the real part is 1/R - gm of the cross pair.

* supply and bias; 28 tail units of 8.2 uA give the swing loop's 230 uA at tt
vvdd vdd 0 {vdd}
ibl vdd vbl 8.2u
xmbl vbl vbl 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibn vdd vbn 10u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regeneration state: LCK high, tracking and reset off, converter fired
vlck lck 0 {vdd}
vlckb lckb 0 0
vrstb rstb 0 {vdd}

* inputs at the preamplifier's output level
vinp inp 0 {vdd-0.1}
vinm inm 0 {vdd-0.1}

xlatch inp inm lck lckb rstb vbl outp outm vdd 0 vq_latch
xc2c outp outm lck d vdd 0 vq_c2c
cd d 0 20f

* differential test current
iap 0 outp dc 0 ac 0.5
iam 0 outm dc 0 ac -0.5
ediff vdiff 0 outp outm 1

.control
ac dec 10 100meg 10g
let y = 1/v(vdiff)
let c_side = imag(y)/(2*pi*frequency)
let g_side = real(y)
meas ac c_at find c_side at=1e9
meas ac g_at find g_side at=1e9
let c_side_ff = real(c_at)*1e15
let g_side_us = real(g_at)*1e6
let tau_ps = c_side_ff/(-g_side_us)*1e3
echo "c_side_ff = $&c_side_ff"
echo "g_side_us = $&g_side_us"
echo "tau_ps = $&tau_ps"
.endc
.end
