peak detector gain, offset and ripple
.param vcmv={0.58*vdd} amp=0.5

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
iib vddb ib 5u
vcm vcm 0 {vcmv}
vset vsetsrc 0 {vcmv+0.5}
rset vsetsrc vset 1k

* VO1 FROM THE BUFFER
vin vo1src 0 sin({vcmv} {amp} 1meg 0 0 0)
rin vo1src vo1 1k
cin vo1 0 0.2p

xdut vdd 0 ib vo1 vcm vset vdd det rep peak_det
cdet det 0 50f
crep rep 0 50f

.control
set num_threads=1
let d45 = 0
let d50 = 0
let d55 = 0
let pp = 0
let idd = 0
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
.endc
.end
