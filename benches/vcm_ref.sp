vcm_ref levels, hold load and hold release

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iib vbias ib dc 5u
vbias vbias 0 {vdd}

* REFERENCE UNDER TEST
xref vdd 0 ib vcm vcmz vzpre vcm_ref

* LOADS
* Gates of the VDIBA inputs and buffers, the hold switches, wires. The EN-low hold current is iload.
cgvcm vcm 0 100f
cgvcmz vcmz 0 300f
cgvzpre vzpre 0 300f
iload vzpre 0 dc 0
iloadz vcmz 0 dc 0

.control
set num_threads=1

* LEVELS
op
let vcm_ratio = v(vcm) / v(vdd)
let vcmz_v = v(vcmz)
let vzpre_v = v(vzpre)
let idd_ua = -i(vsup) * 1e6
let vz0 = v(vzpre)
print vcm_ratio vcmz_v vzpre_v idd_ua

* HOLD LOAD
alter iload dc=5u
op
let dvsource = abs(v(vzpre) - op1.vz0)
alter iload dc=-5u
op
let dvsink = abs(v(vzpre) - op1.vz0)
let dvz_load_mv = 500 * (op2.dvsource + dvsink + abs(op2.dvsource - dvsink))
print dvz_load_mv
alter iload dc=0

* VCMZ UNDER THE HOLDS
* The z2 hold and the preset's level resistor carry up to about 10 uA either way.
alter iloadz dc=10u
op
let dvcmzsource = abs(v(vcmz) - op1.vcmz_v)
alter iloadz dc=-10u
op
let dvcmzsink = abs(v(vcmz) - op1.vcmz_v)
let dvcmz_load_mv = 500 * (op4.dvcmzsource + dvcmzsink + abs(op4.dvcmzsource - dvcmzsink))
print dvcmz_load_mv
alter iloadz dc=0

* HOLD RELEASE
* EN rising drops the 5 uA hold load within 10 ns. Ringing of VZPRE after the step shows the buffer margin.
alter iload pwl = [ 0 5u 1u 5u 1.01u 0 ]
tran 1n 6u
meas tran vfinal avg v(vzpre) from=5u to=6u
meas tran vtop max v(vzpre) from=1u to=6u
meas tran vbottom min v(vzpre) from=1u to=6u
let bump = vtop - vfinal
let dip = vfinal - vbottom
let dvz_step_mv = 1e3 * bump
let ring_pct = 100 * dip / bump
print dvz_step_mv ring_pct
.endc
.end
