z-node capacitance of both VDIBAs with everything that hangs on z1 and z2
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias_cgm
xref vdd 0 ib4 vcm vcmz vzpre vcm_ref
xu5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu6 ib6 ib6 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu7 ib7 ib7 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vvc vc 0 2.4
vact act 0 0

* TRIM PINS
et4 d4 0 vdd 0 1
et3 d3 0 vdd 0 0
rt4 d4 t4 1k
rt3 d3 t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* Z1
* VDIBA1 with its R_M pair, bank, return, hold switch, C1 and wire, inputs quiet at VCM
ez1 z1h 0 vcmz 0 1
vz1 z1h z1 dc 0 ac 1
xvdiba1 vdd 0 ib1 vcm vcm z1 w1 vcm vcmz z1 vc pga1 pgb1 pda1 pdb1 poa1 pob1 w1 vdiba
xtrim1 vdd 0 t4 t3 t2 t1 t0 pga1 pgb1 pda1 pdb1 poa1 pob1 trim_bank
xreturn vdd 0 ib3 vcmz vc z1 t4 t3 rm_return
xc1 z1 0 cap_cmim w=50.9u l=50.9u
xhold1 z1 act vzpre 0 sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwz1 z1 0 20f

* Z2
* VDIBA2 with R_S and C2, hold switch and wire
ez2 z2h 0 vcmz 0 1
vz2 z2h z2 dc 0 ac 1
xvdiba2 vdd 0 ib2 vcm vcm z2 w2 vcm vcmz 0 vc pga2 pgb2 pda2 pdb2 poa2 pob2 w2 vdiba
xtrim2 vdd 0 t4 t3 t2 t1 t0 pga2 pgb2 pda2 pdb2 poa2 pob2 trim_bank
xrs z2 zs 0 rppd w=1u l=10.8u b=0
xc2 zs 0 cap_cmim w=53.7u l=53.7u
xhold2 z2 act vcmz 0 sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cwz2 z2 0 20f

* LOADS ON THE OUTPUTS
ecmo cmo 0 vcm 0 1
rl1 w1 cmo 10k
cl1 w1 cmo 10p
rl2 w2 cmo 10k
cl2 w2 cmo 10p

* PASSIVES ALONE
* C1, and R_S in series with C2, each driven on its own
vc1 c1a 0 dc 0 ac 1
xc1a c1a 0 cap_cmim w=50.9u l=50.9u
vrs rsa 0 dc 0 ac 1
xrsa rsa zsa 0 rppd w=1u l=10.8u b=0
xc2a zsa 0 cap_cmim w=53.7u l=53.7u

.control
set num_threads=1
let w = 2*pi*1e6

* CODE 16
ac lin 1 1meg 1meg
let z1_total_pf = imag(-i(vz1))/w*1e12
let z2_par_pf = imag(-i(vz2) + i(vrs))/w*1e12
let c1_pf = imag(-i(vc1))/w*1e12
let zbranch = -1/i(vrs)
let rs_kohm = real(zbranch)/1e3
let c2_pf = -1/(w*imag(zbranch))*1e12
print z1_total_pf z2_par_pf c1_pf rs_kohm c2_pf

* CODE 24
* The fifth R_M unit of the return joins z1.
alter et3 gain = 1
ac lin 1 1meg 1meg
let z1_total_ext_pf = imag(-i(vz1))/w*1e12
print z1_total_ext_pf
.endc
.end
