Livquad V_C preset with EN held low
.include benches/fixture.sp

.control
set num_threads=1
alterparam t_on=0.5
reset
tran 5n 40u
meas tran vc_preset_v find v(xdut.vc) at=40u
meas tran vcmz_v find v(xdut.vcmz) at=40u
meas tran vzpre_v find v(xdut.vzpre) at=40u
let dvz_mv = 1000*(vzpre_v - vcmz_v)
print dvz_mv
.endc
.end
