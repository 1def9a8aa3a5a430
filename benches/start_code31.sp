Livquad start-up from EN at code 31, TRIM stepped to 0 while EN is low, then a restart
.include benches/fixture.sp

* SEQUENCE
* Start at code 31 from EN at 40 us. EN falls at 140 us, TRIM steps to 0 a microsecond
* later and EN rises 15 us after the step. EN then falls for 5 us at 256 us, the shortest
* restart the README allows.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd) i(vddd)
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam a4=0
alterparam a3=0
alterparam a2=0
alterparam a1=0
alterparam a0=0
alterparam t_off=140u
alterparam t_trim=141u
alterparam t_again=156u
alterparam t_off2=256u
alterparam t_again2=261u
reset
tran 2n 361u 0 10n
let vo1d = v(vo1) - v(vcm)
let vo2d = v(vo2) - v(vcm)
let enh = v(en) - v(en_ref)
let idd = -i(vdd) - i(vddd)
wrdata sequence.dat vo1d vo2d enh idd
.endc
.end
