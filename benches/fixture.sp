* Livquad test fixture shared by the whole-circuit benches
.include spice/livquad.sp

* SUPPLIES
* Both supplies ramp up in 10 us, so the run starts from a real power-up rather than from
* an operating point. The bias, the references and the V_C preset settle before EN.
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* CONTROL PINS
* EN and TRIM come from 3.3 V drivers with 1 kOhm source resistance and 5 ns edges.
* EN rises at t_on, 30 us after the supplies, and falls again at t_off and rises at
* t_again for a restart, and a second time at t_off2 and t_again2.
.param t_on=40u t_off=1 t_again=2 t_off2=3 t_again2=4
.param b4=1 b3=0 b2=0 b1=0 b0=0
* TRIM may step from the b code to the a code at t_trim, which stays past the run by default.
.param t_trim=1 a4={b4} a3={b3} a2={b2} a1={b1} a0={b0}
ven en_src 0 pwl(0 0 {t_on} 0 {t_on+5n} {vdd} {t_off} {vdd} {t_off+5n} 0 {t_again} 0 {t_again+5n} {vdd}
+ {t_off2} {vdd} {t_off2+5n} 0 {t_again2} 0 {t_again2+5n} {vdd})
ren en_src en 1k
cpin_en en 0 1p
vt4 t4_src 0 pwl(0 {vdd*b4} {t_trim} {vdd*b4} {t_trim+5n} {vdd*a4})
vt3 t3_src 0 pwl(0 {vdd*b3} {t_trim} {vdd*b3} {t_trim+5n} {vdd*a3})
vt2 t2_src 0 pwl(0 {vdd*b2} {t_trim} {vdd*b2} {t_trim+5n} {vdd*a2})
vt1 t1_src 0 pwl(0 {vdd*b1} {t_trim} {vdd*b1} {t_trim+5n} {vdd*a1})
vt0 t0_src 0 pwl(0 {vdd*b0} {t_trim} {vdd*b0} {t_trim+5n} {vdd*a0})
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k
venref en_ref 0 {vdd/2}

* SETPOINT AND LOAD RETURN
* The front end's own VCM-level node follows the VCM pin, and VSET is referred
* to it through 100 kOhm, since the pin drives gates only.
eret vret 0 vcm 0 1
vset_ofs vset_src vret 0.5
rset vset_src vset 100k

xdut vdd 0 vddd en t4 t3 t2 t1 t0 vset vcm vo1 vo2 fout livquad

* OUTPUT LOADS
rl1 vo1 vret 10k
cl1 vo1 vret 10p
rl2 vo2 vret 10k
cl2 vo2 vret 10p
cfout fout 0 0.5p

