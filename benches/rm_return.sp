rm_return error against four R_M units, servo loop and output resistance

* SUPPLY, BIAS AND V_C
vsup vdd 0 {vdd}
vsupret vddret 0 {vdd}
vbias vbias 0 {vdd}
vvc vcsrc 0 dc 2.4
rvc vcsrc vc 1k
ivcm vbias vcmib dc 5u
xvcm vdd 0 vcmib vcm vcmz vzpre vcm_ref
cgvcmz vcmz 0 300f

* RETURN AGAINST FOUR UNITS
* z1 is held at VCMZ, so the holding source carries exactly the difference of the two currents.
ib vbias ibret dc 5u
xret vddret 0 ibret vcmz vc z 0 0 rm_return
xm1a z vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2a z z 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1b z vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2b z z 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1c z vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2c z z 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1d z vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2d z z 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ehold z 0 vcmz 0 1

* RETURN WITH THE FIFTH UNIT SWITCHED IN
* The fifth unit lies inside the return on its output, so the same four units face it.
ibx vbias ibretx dc 5u
vsupretx vddretx 0 {vdd}
xretx vddretx 0 ibretx vcmz vc zx vddretx vddretx rm_return
xm1w zx vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2w zx zx 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1x zx vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2x zx zx 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1y zx vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2y zx zx 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1z zx vc 0 0 sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2z zx zx 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
eholdx zx 0 vcmz 0 1

* SERVO LOOP COPIES
* One copy takes a test current at the replica, the other at the servo output. Stiff copies of VCMZ
* and V_C keep the test currents from coupling between copies through gate capacitance.
evcmzac vcmzac 0 vcmz 0 1
evcac vcac 0 vc 0 1
ibfwd vbias ibfwd dc 5u
xfwd vdd 0 ibfwd vcmzac vcac zfwd 0 0 rm_return
ehfwd zfwd 0 vcmzac 0 1
injfwd 0 xfwd.rep dc 0 ac 1
ibrev vbias ibrev dc 5u
xrev vdd 0 ibrev vcmzac vcac zrev 0 0 rm_return
ehrev zrev 0 vcmzac 0 1
injrev 0 xrev.g dc 0 ac 1

* OUTPUT RESISTANCE COPY
ibout vbias ibout dc 5u
xout vdd 0 ibout vcmzac vcac zout 0 0 rm_return
ehout zq 0 vcmzac 0 1
vtest zout zq dc 0 ac 1

.control
set num_threads=1

* RETURN ERROR OVER V_C
dc vvc 2.0 2.8 0.02
let error = abs(i(ehold)) * 1e6
let errorx = abs(i(eholdx)) * 1e6
meas dc errmax max error
meas dc errmaxx max errorx
meas dc isupply find i(vsupret) at=2.4
let error_ua = errmax
let error_ext_ua = errmaxx
let idd_ua = -isupply * 1e6
print error_ua error_ext_ua idd_ua

* SERVO MARGIN AND OUTPUT RESISTANCE
* The two injections give the return ratio with the replica and the servo output as the two nodes.
* It reads a few degrees low against a broken loop, because the replica also reaches the pair tail through the gate.
set pmworst = 1000
foreach vcv 2.0 2.4 2.8
  alter vvc dc=$vcv
  ac dec 40 1k 1g
  let ratio = -v(xfwd.g) / v(xfwd.rep) * v(xrev.rep) / v(xrev.g)
  let gain = mag(ratio)
  let phase = 180 / pi * cph(ratio)
  meas ac funity when gain=1 fall=1
  meas ac phunity find phase at=funity
  let pmnow = 180 + phunity
  let pmold = $pmworst
  if pmnow < pmold
    set pmworst = "$&pmnow"
  end
  if $vcv = 2.4
    let gout = real(-i(vtest))
    meas ac goutmeg find gout at=1meg
    set goutv = "$&goutmeg"
  end
end
* The real part of the output admittance turns slightly negative near 1 MHz, where the servo
* answers the drain-gate coupling of the output mirror. rout_mohm is taken from its magnitude.
let pm_deg = $pmworst
let gout_ns = $goutv * 1e9
let rout_mohm = 1e-6 / abs($goutv)
print pm_deg gout_ns rout_mohm
.endc
.end
