Livquad start-up from EN at code 0, then TRIM stepped to 31 while EN is low
.include benches/fixture.sp

* SEQUENCE
* Start at code 0 from EN at 40 us. EN falls at 140 us, TRIM steps to 31 a microsecond
* later, and EN rises again 15 us after the step, the shortest wait the README allows.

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
alterparam t_off=140u
alterparam t_trim=141u
alterparam t_again=156u
reset
tran 2n 256u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd) - i(vddd)
wrdata sequence.dat vo1d vo2d enh idd
.endc
.end
