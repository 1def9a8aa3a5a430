Livquad quadrature at code 16, short run for mismatch samples
.include benches/fixture.sp

* The run ends 60 us after EN rises, the specification's start-up time, so a sample that
* starts within it is read on its last ten periods.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd) i(vddd)
tran 2n 100u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd) - i(vddd)
wrdata quad.dat vo1d vo2d enh idd
.endc
.end
