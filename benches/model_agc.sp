integrator gains of the amplitude loop, real bias
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias_cgm
xref vdd 0 ib4 vcm vcmz vzpre vcm_ref
xu1 ib1 ib1 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu2 ib2 ib2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu3 ib3 ib3 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu7 ib7 ib7 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
ven en 0 {vdd}

* DETECTOR STAND-IN
* The detector's diode loads carry 1 uA. A slow path from V_C into rep closes the outer
* loop at DC only, so the bias point is defined and V_C sits near 2.4 V.
xld det det 0 0 sg13_hv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xlr rep rep 0 0 sg13_hv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u
idet vdd det dc 1u ac 1n
cdet det 0 2.6p
crep rep 0 2.6p
elp vf0 0 vc 0 1
rlp vf0 vf 1meg
clp vf 0 1
bfb vdd rep i = 1u + 0.9u * tanh((v(vf) - 2.4) / 0.5)

* DUT
* With EN high the preset's input r is idle and is tied to VZPRE.
xagc vdd 0 ib6 det rep en vcmz vzpre vc agc_int
cvc vc 0 100f
.nodeset v(vc)=2.4 v(xagc.x)=0.92

.control
set num_threads=1

* H = (kp + ki/s) / (1 + s/w_vc), from 1 kHz and 1 MHz
ac dec 3 1k 1meg
let h = v(vc) / (v(det) - v(rep))
let kp = real(h[0])
let ki = -imag(h[0]) * 2 * pi * 1e3
let h_1mhz = mag(h[9])
print kp ki h_1mhz
.endc
.end
