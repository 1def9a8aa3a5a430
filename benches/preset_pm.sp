Preset slope servo loop gain, broken at the servo input
.param vcf=2.5

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
iib vddb nb 5u
xnb nb nb 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
ven en 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
ivz vddb vcmz 5u
xvz vcmz vcmz 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vzpre vzpre vcmz 0.118

* V_C
* V_C is set by the bench over the range the preset spans. The integrator's amplifier holds
* r at VCMZ only far below the servo's crossover, so r is left to its own unit here. Tying it
* to the bench's VCMZ diode fed the mirror current back into the servo's reference.
vvc vc 0 {vcf}

* DUT, LOOP OPEN AT rbs
xdut vdd 0 nb en t4 t3 t2 t1 t0 vcmz vzpre vc r rb rbs act enint preset
vbrk rbs rb dc 0 ac 1

.control
set num_threads=1

* V_C AT THE PRESETS OF CODES 0, 16 AND 31
alterparam vcf = 2.1
reset
op
ac dec 20 1k 1g
let loop = -v(rb) / v(rbs)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac f0 when gain_db=0 fall=1
meas ac phase0 find phase when gain_db=0 fall=1
let margin = 180 + phase0
set margin1 = "$&margin"

alterparam vcf = 2.5
reset
op
ac dec 20 1k 1g
let loop = -v(rb) / v(rbs)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac f0 when gain_db=0 fall=1
meas ac phase0 find phase when gain_db=0 fall=1
let margin = 180 + phase0
set margin2 = "$&margin"

alterparam vcf = 3.0
reset
op
ac dec 20 1k 1g
let loop = -v(rb) / v(rbs)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac f0 when gain_db=0 fall=1
meas ac phase0 find phase when gain_db=0 fall=1
let margin = 180 + phase0
set margin3 = "$&margin"

let margins = vector(3)
let margins[0] = $margin1
let margins[1] = $margin2
let margins[2] = $margin3
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end
