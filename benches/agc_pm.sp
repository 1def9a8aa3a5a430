integrator amplifier phase margin in its Miller loop
.param vczero=2.4

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
iib vddb ib 5u
vcmz vcmz 0 dc {0.92} ac 1
vzpre vzpre 0 {1.037}
ven en 0 {vdd}

* DETECTOR OUTPUT STAND-IN
* The diode loads of peak_det carry 1 uA. A slow path from vc into rep closes the
* outer loop at DC only, so the bias point is defined and the AC loop is the Miller loop.
xld det det 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlr rep rep 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
idet vddb det 1u
cdet det 0 2p
crep rep 0 2p
elp vf0 0 vc 0 1
rlp vf0 vf 1meg
clp vf 0 1
bfb vddb rep i = 1u + 0.9u * tanh((v(vf) - {vczero}) / 0.5)

xdut vdd 0 ib det rep en vcmz vzpre vc agc_int
cvc vc 0 60f
.nodeset v(vc)={vczero} v(xdut.x)=0.92

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
let vc_v = v(vc)
print idd_ua vc_v
ac dec 40 1k 100meg
let tl = v(xdut.ng) / (v(vcmz) - v(xdut.ng))
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let fc = 0
meas ac fc when tdb=0 fall=1
if fc > 0
  meas ac phc find tph when tdb=0 fall=1
  let pm_deg = 180 + phc
  let fc_mhz = fc / 1e6
  print pm_deg fc_mhz
end
.endc
.end
