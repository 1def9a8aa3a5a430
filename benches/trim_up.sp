Livquad TRIM stepped from 0 to 31 while EN is low, then EN
.include benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd) i(vddd)
alterparam b4=0
alterparam a4=1
alterparam a3=1
alterparam a2=1
alterparam a1=1
alterparam a0=1
alterparam t_trim=40u
alterparam t_on=55u
reset
tran 2n 155u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd) - i(vddd)
wrdata osc.dat vo1d vo2d enh idd
.endc
.end
