peak detector gain, offset and ripple, real bias
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias_cgm
xref vdd 0 ib4 vcm vcmz vzpre vcm_ref
xu1 ib1 ib1 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu2 ib2 ib2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu3 ib3 ib3 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu6 ib6 ib6 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu7 ib7 ib7 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* VSET and VO1 are referred to a copy of VCM, so that no bench current loads the pin.
ecopy vret 0 vcm 0 1
eset vsetsrc vret vdd 0 {0.5/vdd}
rset vsetsrc vset 100k

* VO1 FROM THE BUFFER
* 0.45 V peak for 15 us, then 0.55 V
bin vo1src vret v = (time < 15u ? 0.45 : 0.55) * sin(2 * pi * 1meg * time)
rin vo1src vo1 1k
cin vo1 0 0.2p

xdut vdd 0 ib5 vo1 vcm vset vdd det rep peak_det
cdet det 0 50f
crep rep 0 50f

.control
set num_threads=1
tran 2n 30u 0 5n
let d = v(det) - v(rep)
meas tran d45 avg d from=10u to=15u
meas tran d55 avg d from=25u to=30u
meas tran dmax max d from=25u to=30u
meas tran dmin min d from=25u to=30u
let det_gain = (d55 - d45) / 0.1
let det_offset_mv = (d55 + d45) / 2 * 1000
let det_ripple_mv = (dmax - dmin) * 1000
print det_gain det_offset_mv det_ripple_mv
.endc
.end
