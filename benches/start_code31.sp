Livquad start-up from EN at code 31
.include benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd) i(vddd)
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 2n 140u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd) - i(vddd)
wrdata osc.dat vo1d vo2d enh idd
.endc
.end
