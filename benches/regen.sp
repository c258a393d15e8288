vq_latch regeneration time constant
* VBP is fixed here; in the macro the replica loop sets it for the swing.
.param vbp=0.30
.param vcm={vdd-0.15}
.param vin=1m

* supply
vvdd vdd 0 {vdd}
vvss vss 0 0

* clocks, 1 GHz, 30 ps edges
vlck lcks 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)
vlckb lckbs 0 pulse({vdd} 0 0.5n 30p 30p 0.47n 1n)
rlck lcks lck 50
rlckb lckbs lckb 50
* reset pulse at start of tracking
vrstb rstbs 0 pulse({vdd} 0 1.03n 30p 30p 70p 1n)
rrstb rstbs rstb 50

* tail bias, one diode-connected unit
ibias vdd vbn 10u
xmbias vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load bias
vvbp vbp 0 {vbp}

* input, 1 mV difference through the preamp output resistance
vinp inps 0 {vcm+vin/2}
vinm inms 0 {vcm-vin/2}
rinp inps inp 2k
rinm inms inm 2k

xdut inp inm outp outm lck lckb rstb vbn vbp vdd vss vq_latch

* next stage gate load
coutp outp 0 10f
coutm outm 0 10f

* output difference
ediff diff 0 outp outm 1

.tran 1p 2n
* second regeneration phase starts at 1.5 ns
.meas tran t20 when v(diff)=20m rise=1 td=1.5n
.meas tran t200 when v(diff)=200m rise=1 td=1.5n
.meas tran tau_ps param='(t200-t20)/ln(10)*1e12'
.meas tran vend find v(diff) at=1.95n
.meas tran swing_mv param='vend*1000'
.end
