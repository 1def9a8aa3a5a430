V_C preset of the replica while EN is low, code 16
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias_cgm
xref vdd 0 ib4 vcm vcmz vzpre vcm_ref
xu1 ib1 ib1 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu2 ib2 ib2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu3 ib3 ib3 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu7 ib7 ib7 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PINS
ven en 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* DETECTOR STAND-IN
* The detector ties its outputs while EN is low, at the level of its 1 uA diode loads.
xld det det 0 0 sg13_hv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xlr rep rep 0 0 sg13_hv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u
idet vdd det 1u
irep vdd rep 1u

* DUT
xpreset vdd 0 ib6 en t4 t3 t2 t1 t0 vcmz vzpre vc r rb rb act enint preset
xagc vdd 0 ib6 det rep enint vcmz r vc agc_int
cvc vc 0 100f

.control
set num_threads=1
op
let vc_preset_v = v(vc)
let vcmz_v = v(vcmz)
let vzpre_v = v(vzpre)
let vcm_v = v(vcm)
print vc_preset_v vcmz_v vzpre_v vcm_v
.endc
.end
