R_M conductance over V_C with the return, codes 16 and 24
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias_cgm
xref vdd 0 ib4 vcm vcmz vzpre vcm_ref
xu1 ib1 ib1 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu2 ib2 ib2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu6 ib6 ib6 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu7 ib7 ib7 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vvc vc 0 2.4

* TRIM PINS
et4 d4 0 vdd 0 1
et3 d3 0 vdd 0 0
rt4 d4 t4 1k
rt3 d3 t3 1k

* DUT
* Only the R_M pair of the cell carries current, the rest is unbiased.
ezh zh 0 vcmz 0 1
vzm zh rm dc 0 ac 1
xdut vdd 0 0 0 0 0 0 0 0 rm vc 0 0 0 0 0 0 0 vdiba
xreturn vdd 0 ib3 vcmz vc rm t4 t3 rm_return

.control
set num_threads=1

* Two points either side of the typical V_C, at codes 16 and 24
alter vvc dc = 2.2
ac lin 1 10k 10k
let g16_low_us = -real(i(vzm))*1e6
print g16_low_us
alter vvc dc = 2.8
ac lin 1 10k 10k
let g16_high_us = -real(i(vzm))*1e6
print g16_high_us
alter et3 gain = 1
ac lin 1 10k 10k
let g24_high_us = -real(i(vzm))*1e6
print g24_high_us
alter vvc dc = 2.2
ac lin 1 10k 10k
let g24_low_us = -real(i(vzm))*1e6
let vc_low_v = 2.2
let vc_high_v = 2.8
print g24_low_us vc_low_v vc_high_v
.endc
.end
