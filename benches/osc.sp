Livquad whole circuit from EN rising, code 16
.include benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd) i(vddd) v(xdut.vc)
tran 2n 140u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd) - i(vddd)
wrdata osc.dat vo1d vo2d enh idd
meas tran vc_v avg v(xdut.vc) from=130u to=140u
.endc
.end
