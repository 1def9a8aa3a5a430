bias_cgm start-up from a VDD ramp

.param tramp=10u tslow=1m

* SUPPLY
* Each supply node carries its pin's decoupling.
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 10
csup vdd 0 10p
vslow vslowsrc 0 pwl(0 0 {tslow} {vdd})
rslow vslowsrc vddslow 10
cslow vddslow 0 10p

* REFERENCE UNDER TEST
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias_cgm
vsense ib1 d1 0
xd1 d1 d1 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd6 ib6 ib6 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd7 ib7 ib7 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SLOW RAMP COPY
* A second copy sees a 1 ms ramp, where a start-up that relies on fast edges would stay in the zero state.
xslow vddslow 0 jb1 jb2 jb3 jb4 jb5 jb6 jb7 bias_cgm
vsenseslow jb1 e1 0
xe1 e1 e1 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe2 jb2 jb2 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe3 jb3 jb3 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe4 jb4 jb4 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe5 jb5 jb5 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe6 jb6 jb6 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe7 jb7 jb7 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1

* FAST RAMP
tran 20n 50u uic
meas tran ifinal avg i(vsense) from=45u to=50u
meas tran isupply avg i(vsup) from=45u to=50u
let target = 0.9 * ifinal
meas tran t90 when i(vsense)=$&target cross=last
let start_us = t90 * 1e6
let iref_ua = ifinal * 1e6
let idd_ua = -isupply * 1e6
print start_us iref_ua idd_ua

* SLOW RAMP
* The core snaps from off to its full current within a fraction of a microsecond. Without the
* 100 ns step limit and the decoupling, ngspice stopped there at some crossings.
tran 1u 1.1m 0 100n uic
meas tran islow avg i(vsenseslow) from=1.05m to=1.1m
let slow_ratio = islow / tran1.ifinal
print slow_ratio
.endc
.end
