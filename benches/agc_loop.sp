amplitude loop settling around an envelope stand-in of the oscillator
.param vcmv={0.58*vdd} ten=40u

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
iib5 vddb ib5 5u
iib6 vddb ib6 5u
vcm vcm 0 {vcmv}
vset vsetsrc 0 {vcmv+0.5}
rset vsetsrc vset 1k
vzpre vzpre 0 1.037
ven ensrc 0 pulse(0 {vdd} {ten} 10n 10n 1 2)
ren ensrc en 1k

* VCMZ STAND-IN
* vcm_ref sets VCMZ near V_T + 0.32 V, which a diode at 5 uA reproduces.
xvz vcmz vcmz 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ivz vddb vcmz 5u
vzoff vzpre vcmz 0.118

* OSCILLATOR STAND-IN
* The envelope a integrates dA/dt = -(G_M(V_C) - G_eq) A / (2 C1) from EN rising.
* G_M is the slope of a kit R_M unit (four in the core) at VCMZ, so it follows the
* corner. G_eq = 27 uS scales with an rppd, as gm1 does. Before EN the envelope is
* held at 0.7 of the final amplitude, as the z1 preset does.
* The 10 mV offsets sit in the sensing sources, because an E source given a gain and a
* second number reads both as polynomial coefficients.
ezp zp 0 vcmz 0 1
ezm zm 0 vcmz 0 1
vzp zp zpi -0.01
vzm zm zmi 0.01
xrp1 zpi vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 zpi zpi 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrm1 zmi vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrm2 zmi zmi 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vrq rq 0 1
xrq rq 0 0 rppd w=0.5u l=48u b=9
bgm gm 0 v = 4 * (i(vzp) - i(vzm)) / 0.02
bgeq geq 0 v = 27u * (-i(vrq)) * 247.2k
ca a 0 1n
ba 0 a i = 1n * (time < {ten} ? (0.35 - v(a)) / 100n : -(v(gm) - v(geq)) * v(a) / 8.6p)
bvo vo1src 0 v = {vcmv} + (time < {ten} ? 0 : v(a) * sin(2 * pi * 1meg * (time - {ten})))
rvo vo1src vo1 1k
cvo vo1 0 0.1p

xdet vdd 0 ib5 vo1 vcm vset enint det rep peak_det
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xpre vdd 0 ib6 en t4 t3 t2 t1 t0 vcmz vzpre vc r rb rb act enint preset
xagc vdd 0 ib6 det rep enint vcmz r vc agc_int
cwdet det 0 20f
cwrep rep 0 20f
cvc vc 0 80f

.control
set num_threads=1
tran 5n 170u 0 5n

* PRESET
meas tran vc_preset_v find v(vc) at=39u
meas tran gmpre find v(gm) at=39u
meas tran geqpre find v(geq) at=39u
let preset_ratio = gmpre / geqpre
print preset_ratio

* SETTLED STATE
meas tran afin avg v(a) from=155u to=170u
meas tran vcavg avg v(vc) from=155u to=170u
meas tran vcmax max v(vc) from=166u to=170u
meas tran vcmin min v(vc) from=166u to=170u
let a_final_v = afin
let vc_final_v = vcavg
let vc_ripple_mv = (vcmax - vcmin) * 1000
print a_final_v vc_final_v vc_ripple_mv

* START-UP
* t90 is the last entry above 90%, so a dip after an early crossing counts.
let anorm = v(a) / afin
let t90 = 0
meas tran t90 when anorm=0.9 rise=last
meas tran amax max v(a) from=40u to=170u
meas tran amin min v(a) from=40u to=170u
let overshoot_pct = (amax / afin - 1) * 100
let a_min_v = amin
print overshoot_pct a_min_v
if t90 > 40u
  let settle_us = (t90 - 40u) * 1e6
  print settle_us
end
.endc
.end
