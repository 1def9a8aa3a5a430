vdiba buffer loop gain, closed-loop phase and distortion, on the drawn core
.include spice/trim_bank.sp
.include spice/bias_cgm.sp
.include spice/vcm_ref.sp
* SUPPLIES AND BIAS
* The VDIBA, its loads and the references take legs of the circuit's own bias, as at the top
* level, because the buffer's currents and its crossover follow that bias over the corners.
* The bias and references sit on vddb, so that iq_ua is the buffer's own.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb 0 ibl1 ib ibl2 ibref ib5 ib6 ib7 bias_cgm
xref vddb 0 ibref vcm vcmz vzpre vcm_ref
vvc vc 0 2.4

* UNUSED BIAS LEGS
xnu5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnu6 ib6 ib6 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnu7 ib7 ib7 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* TRIM AT CODE 16
vtrh th 0 {vdd}
rt4 t4 th 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* DUT
* z is driven from the vcmz level through 1 kOhm, 0.167 V peak for 1 Vpp at w.
vzs zs vcmzb dc 0 ac 1 sin(0 0.1667 1meg)
ezr vcmzb 0 vcmz 0 1
rzs zs z 1k
xdut vdd 0 ib vcm vcm z w vcm vcmz 0 vc pga pgb pda pdb poa pob ws vdiba
xtrim vdd 0 t4 t3 t2 t1 t0 pga pgb pda pdb poa pob trim_bank

* LOOP BREAK
lbrk w ws 1k
cinj ws inj 1k
vinj inj 0 dc 0 ac 0

* LOAD ON w
* Two VDIBA input pairs (the next stage and the other VDIBA), detector and slicer gates, wire.
ecmo cmo 0 vcm 0 1
rl w cmo 10k
cl w cmo 10p
cwl w 0 50f
cgates w 0 30f
xld1 vddl 0 ibl1 w vcm zl1 wl1 vcm vcmz 0 vc pl1a pl1b pl1c pl1d pl1e pl1f wl1 vdiba
xld2 vddl 0 ibl2 vcm w zl2 wl2 vcm vcmz 0 vc pl2a pl2b pl2c pl2d pl2e pl2f wl2 vdiba
ezl zl 0 vcmz 0 1
vzl1 zl1 zl 0
vzl2 zl2 zl 0
rll1 wl1 cmo 10k
rll2 wl2 cmo 10k

.control
set num_threads=1
op
let iq_ua = -i(vdd)*1e6
print iq_ua

* loop gain, broken at the sense port
alter vzs ac 0
alter vinj ac 1
ac dec 40 10k 1g
let tloop = -v(w)/v(ws)
let tdb = db(tloop)
let tph = cph(tloop)*180/pi
meas ac fc_hz when tdb=0 fall=1
meas ac phase_fc find tph at=fc_hz
let pm_deg = 180 + phase_fc
print pm_deg fc_hz

* closed loop
alter lbrk 1e-12
alter cinj 1e-18
alter vinj ac 0
alter vzs ac 1
ac lin 1 10k 10k
let gain = mag(v(w)/v(z))
print gain
ac lin 1 1meg 1meg
let phase_1mhz_deg = phase(-v(w)/v(z))*180/pi
print phase_1mhz_deg

* distortion at 1 Vpp, four periods after settling
tran 1.953125n 5.998046875u 2u
linearize v(w)
set specwindow=none
fft v(w)
let h1 = mag(v(w)[4])
let hsum = mag(v(w)[8])^2 + mag(v(w)[12])^2 + mag(v(w)[16])^2 + mag(v(w)[20])^2 + mag(v(w)[24])^2 + mag(v(w)[28])^2 + mag(v(w)[32])^2 + mag(v(w)[36])^2
let thd_pct = sqrt(hsum)/h1*100
let wpp = 2*h1
print thd_pct wpp
.endc
.end
