* vdiba
.subckt vdiba vdd vss ib p n z w vcm vcmz rm vc pga pgb pda pdb poa pob ws

* BIAS
xnb ib ib vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 5 uA reference diode
xnbp vbp ib vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 5 uA into the PMOS reference
xpb vbp vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; Vov about 0.25 V at 5 uA
xnbc vcp ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpbc vcp vcp vdd vdd sg13_hv_pmos w=1.25u l=2u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; mirror Vsd about 0.35 V under the cascodes
xpbn vcn vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnbn vcn vcn vss vss sg13_hv_nmos w=1u l=4.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror Vds about 0.3 V under the cascodes

* TRANSCONDUCTOR
xmia pga p sa vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; Vov about 0.14 V so the tails keep 0.15 V at ss_cold
xmib pgb n sb vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrdha sa da vss rhigh w=1u l=9.5u b=0 ; rhigh at -2300 ppm/K takes out the fall of beta gm with temperature
xrdeg da db vss rppd w=1u l=84.5u b=5 ; R_DEG about 160 kOhm with both rhigh ends, sets gm with B
xrdhb db sb vss rhigh w=1u l=9.5u b=0
xmta sa ib vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 10 uA tail
xmtb sb ib vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* PMOS MIRRORS, FIXED PART
* The switched legs of both mirrors are in trim_bank.
xmda pda pga vdd vdd sg13_hv_pmos w=27u l=1u ng=54 as=5.28p ad=5.13p ps=49.12u pd=47.52u ; 54 unit fingers, one unit is a 1.85% step
xmdca pga vcp pda vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmoa poa pga vdd vdd sg13_hv_pmos w=21.4u l=1u ng=43 as=4.141p ad=4.141p ps=38.54u pd=38.54u ; B near 0.8 at code 16
xmoca z vcp poa vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmdb pdb pgb vdd vdd sg13_hv_pmos w=27u l=1u ng=54 as=5.28p ad=5.13p ps=49.12u pd=47.52u
xmdcb pgb vcp pdb vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmob pob pgb vdd vdd sg13_hv_pmos w=21.4u l=1u ng=43 as=4.141p ad=4.141p ps=38.54u pd=38.54u
xmocb nmd vcp pob vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* NMOS RETURN MIRROR
xmnd nds nmd vss vss sg13_hv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmncd nmd vcn nds vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmno nos nmd vss vss sg13_hv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmnco z vcn nos vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* BUFFER INPUT
* z and vcmz are shifted up by matched PMOS followers, so z sees one gate only.
xmfz vss z fz fz sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; bulk on source keeps the follower gain near one
xmsz fz vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmfr vss vcmz fr fr sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsr fr vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmaa ya fz s1 vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmab vx fr s2 vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xra s1 s2 vss rppd w=0.5u l=24u b=3 ; R_A, beta = 2 R_F / (R_A + 2/gm)
xca s1 s2 cap_cmim w=18.5u l=18.5u ; lead of about 6 degrees at 1 MHz against the loop lag of about 10
xmta1 s1 ib vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 10 uA tail
xmta2 s2 ib vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmla ya ya vdd vdd sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmlb vx ya vdd vdd sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; short devices keep the vx node near 30 fF
xrf vx ws vss rppd w=0.5u l=52u b=3 ; R_F, same width as R_A so the ratio tracks
xcf vx ws cap_cmim w=3u l=3u ; cancels the feedback pole of R_F with the vx node

* The feedback returns through its own sense port ws, tied to w at the top, so a bench can
* break the loop there.

* OPAMP
xmo1 dd vx so vss sg13_hv_nmos w=2u l=1.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Vov near 0.4 V, slew 20 uA against 3 uA into the 1 pF
xmo2 gp vcm so vss sg13_hv_nmos w=2u l=1.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmot so ib vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 20 uA tail
xmld dd dd vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmlo gp dd vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* CLASS AB CONTROL
xmsf gp vbp vdd vdd sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 10 uA into the floating pair
xmkf gn ib vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmfp gn vfp gp vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfn gp vfn gn vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp1 n1 n1 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1/20 of the output PMOS
xmbp2 vfp vfp n1 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbpk vfp ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbn1 n2 n2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1/20 of the output NMOS
xmbn2 vfn vfn n2 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbns vfn vbp vdd vdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* OUTPUT
xmop w gp vdd vdd sg13_hv_pmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; about 50 uA quiescent
xmon w gn vss vss sg13_hv_nmos w=20u l=0.5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xcc w cz cap_cmim w=28u l=28u ; 1.2 pF, loop crossover near 5 MHz with the 10 pF load
xrz cz gp vss rppd w=1u l=5.5u b=0 ; 1.5 kOhm, 1/gm of xmop, cancels the Miller zero at every corner, since the bias sets gm as 1/rppd

* R_M
xmr1a rm vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1b rm vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1c rm vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1d rm vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2a rm rm vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2b rm rm vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2c rm rm vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2d rm rm vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vdiba
