Livquad start-up at codes 0 and 31, and a restart of EN while running
.include benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd)

alterparam b4=0
reset
tran 2n 140u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd)
wrdata code0.dat vo1d vo2d enh idd

alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 2n 140u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd)
wrdata code31.dat vo1d vo2d enh idd

alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam t_off=110u
alterparam t_again=115u
reset
tran 2n 220u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd)
wrdata restart.dat vo1d vo2d enh idd
.endc
.end
