R_M current distortion at the typical V_C
vdd vdd 0 {vdd}
vvc vc 0 2.4
vz zs 0 dc 0.92 sin(0.92 0.167 1meg)
vzm zs rm 0

* DUT
* Only the R_M pair of the cell carries current here, the rest is unbiased.
xdut vdd 0 0 0 0 0 0 0 0 rm vc 0 0 0 0 0 0 0 vdiba

.control
set num_threads=1
op
let idc_ua = i(vzm)*1e6
print idc_ua

dc vz 0.90 0.94 0.01
let gz = deriv(i(vzm))
meas dc gslope find gz at=0.92
let g_us = gslope*1e6
print g_us

tran 1.953125n 4.998046875u 1u
linearize i(vzm)
set specwindow=none
fft i(vzm)
let hd2_pct = mag(i(vzm)[8])/mag(i(vzm)[4])*100
let hd3_pct = mag(i(vzm)[12])/mag(i(vzm)[4])*100
print hd2_pct hd3_pct
.endc
.end
