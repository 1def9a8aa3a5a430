Livquad long spectrum at code 16
.include benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(vcm)
tran 2n 400u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
wrdata spectrum.dat vo1d vo2d
.endc
.end
