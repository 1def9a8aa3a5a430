Livquad V_C preset against equilibrium at codes 16, 0 and 31
.include benches/fixture.sp

* V_C SAMPLE AND HOLD
* The bench tracks V_C while EN is low and clamps it to 2 nF when EN rises. The envelope
* then grows or decays at d ln A/dt = -e w0/2 with e = G_pre/G_eq - 1, so the ratio is read
* from the growth over three periods, free of the amplitude loop and of the preset itself.
.param t_rel=44u
evct vct 0 xdut.vc 0 1
vtrack track 0 pwl(0 1 {t_rel} 1 {t_rel+5n} 0)
vclamp clamp 0 pwl(0 0 {t_rel} 0 {t_rel+5n} 1)
strack vct vch track 0 bench_switch
sclamp vch xdut.vc clamp 0 bench_switch
cvch vch 0 2n
.model bench_switch sw vt=0.5 vh=0 ron=5 roff=1e9

.control
set num_threads=1
save v(vo1) v(vcm) v(xdut.vc) v(vdd)
alterparam t_on=44u

* CODE 16
alterparam b4=1
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
tran 5n 55u 0 10n
let vo1d = v(vo1) - v(vcm)
meas tran vo1_mean avg vo1d from=45u to=55u
let vo1c = vo1d - vo1_mean
meas tran vc_pre find v(xdut.vc) at=43.9u
meas tran tz1 when vo1c=0 rise=1 td=45u
meas tran tz4 when vo1c=0 rise=4 td=45u
meas tran tz2 when vo1c=0 rise=2 td=45u
meas tran tz5 when vo1c=0 rise=5 td=45u
meas tran peak1 max vo1c from=$&tz1 to=$&tz2
meas tran peak4 max vo1c from=$&tz4 to=$&tz5
let vc_preset_16_v = vc_pre
let gpre_geq_16 = 1 - ln(peak4 / peak1) / (3 * pi)
print vc_preset_16_v gpre_geq_16

* CODE 0
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
tran 5n 55u 0 10n
let vo1d = v(vo1) - v(vcm)
meas tran vo1_mean avg vo1d from=45u to=55u
let vo1c = vo1d - vo1_mean
meas tran vc_pre find v(xdut.vc) at=43.9u
meas tran tz1 when vo1c=0 rise=1 td=45u
meas tran tz4 when vo1c=0 rise=4 td=45u
meas tran tz2 when vo1c=0 rise=2 td=45u
meas tran tz5 when vo1c=0 rise=5 td=45u
meas tran peak1 max vo1c from=$&tz1 to=$&tz2
meas tran peak4 max vo1c from=$&tz4 to=$&tz5
let vc_preset_0_v = vc_pre
let gpre_geq_0 = 1 - ln(peak4 / peak1) / (3 * pi)
print vc_preset_0_v gpre_geq_0

* CODE 31
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 5n 55u 0 10n
let vo1d = v(vo1) - v(vcm)
meas tran vo1_mean avg vo1d from=45u to=55u
let vo1c = vo1d - vo1_mean
meas tran vc_pre find v(xdut.vc) at=43.9u
meas tran tz1 when vo1c=0 rise=1 td=45u
meas tran tz4 when vo1c=0 rise=4 td=45u
meas tran tz2 when vo1c=0 rise=2 td=45u
meas tran tz5 when vo1c=0 rise=5 td=45u
meas tran peak1 max vo1c from=$&tz1 to=$&tz2
meas tran peak4 max vo1c from=$&tz4 to=$&tz5
let vc_preset_31_v = vc_pre
let gpre_geq_31 = 1 - ln(peak4 / peak1) / (3 * pi)
meas tran vdd_v find v(vdd) at=43.9u
let vc_headroom_31_v = vdd_v - vc_pre
print vc_preset_31_v gpre_geq_31 vc_headroom_31_v
rusage all
.endc
.end
