peak detector gain, offset, ripple and level loop margins
.param vcmv={0.58*vdd} amp=0.5

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
iib vddb ib 5u
vcm vcm 0 {vcmv}
vset vsetsrc 0 {vcmv+0.5}
rset vsetsrc vset 100k

* VO1 FROM THE BUFFER
vin vo1src 0 sin({vcmv} {amp} 1meg 0 0 0)
rin vo1src vo1 1k
cin vo1 0 0.2p

xdut vdd 0 ib vo1 vcm vset vdd det rep peak_det
cdet det 0 50f
crep rep 0 50f

* BROKEN LOOPS
* Two copies of the level block, with their own supply and bias, have one loop broken at
* its feedback gate and the other closed. y carries the gate of the replica follower.
vddcopy vdd_copy 0 {vdd}
iibcopy vdd_copy ib_copy 5u
xbiascopy ib_copy ib_copy 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
rsetcopy vsetsrc vset_copy 100k

xset vdd_copy 0 ib_copy vset_copy vcm t_set fb_set mid_set mid_set y_set peak_det_level
rbreakset t_set fb_set 1g
cinjset fb_set inj_set 1k
vinjset inj_set 0 dc 0 ac 1
xreplicaset 0 y_set nr_set nr_set sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
inrset vdd_copy nr_set 0.2u

xlevel vdd_copy 0 ib_copy vset_copy vcm t_level t_level mid_level fb_level y_level peak_det_level
rbreaklevel mid_level fb_level 1g
cinjlevel fb_level inj_level 1k
vinjlevel inj_level 0 dc 0 ac 1
xreplicalevel 0 y_level nr_level nr_level sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
inrlevel vdd_copy nr_level 0.2u

.control
set num_threads=1

* GAIN AND OFFSET
let d45 = 0
let d55 = 0
foreach a 0.45 0.55 0.50
  alterparam amp = $a
  reset
  tran 2n 30u 0 5n
  let d = v(det) - v(rep)
  meas tran dmean avg d from=20u to=30u
  if $a = 0.45
    let d45 = dmean
  end
  if $a = 0.55
    let d55 = dmean
  end
end
let d50 = dmean
meas tran dmax max d from=20u to=30u
meas tran dmin min d from=20u to=30u
meas tran iavg avg i(vdd) from=20u to=30u
let gain = (d55 - d45) / 0.1
let offset_mv = d50 * 1000
let ripple_mv = (dmax - dmin) * 1000
let idd_ua = -iavg * 1e6
let amp_err_mv = offset_mv / gain
print gain offset_mv ripple_mv idd_ua amp_err_mv

* LOOP MARGINS
ac dec 40 1k 1g
let loop_set = -v(t_set) / v(fb_set)
let tdb = db(loop_set)
let tph = 180 / pi * cph(loop_set)
meas ac fc_vset when tdb=0 fall=1
meas ac ph_vset find tph at=fc_vset
let pm_vset_deg = 180 + ph_vset
let fc_vset_mhz = fc_vset / 1e6
let loop_level = -v(mid_level) / v(fb_level)
let tdb = db(loop_level)
let tph = 180 / pi * cph(loop_level)
meas ac fc_level when tdb=0 fall=1
meas ac ph_level find tph at=fc_level
let pm_level_deg = 180 + ph_level
let fc_level_mhz = fc_level / 1e6
print pm_vset_deg fc_vset_mhz pm_level_deg fc_level_mhz
.endc
.end
