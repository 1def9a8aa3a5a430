.subckt rm_return vdd vss ib vcmz vc ret t4 t3

* BIAS
xnd ib ib vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u       ; low Vov, so the tail copy fits under VCMZ
xnt tail ib vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; 0.5 uA tail
xncb pc ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; 2 uA cascode bias
xpcd pc pc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; leaves about 0.5 V across the mirror
xcpc vdd pc cap_cmim w=18u l=18u                                                          ; 0.5 pF, keeps the cascode gate quiet

* SERVO
* The pair runs in weak inversion to fit above the tail at VCMZ. Its low gm sets the loop bandwidth with xcg.
xn1 d1 rep tail vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn2 g vcmz tail vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1 d1 d1 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; current density of the mirror units
xp2 g d1 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcg vdd g cap_cmim w=52u l=52u                                                            ; 4 pF dominant pole, returned to VDD

* REPLICA
* One R_M unit, drawn exactly as in the VDIBA
xr1 rep vc vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2 rep rep vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* R_M EXTENSION
* From code 24 up a fifth R_M unit joins the four in VDIBA1 on ret. It keeps V_C 0.45 V under
* VDD at the slow corner when hot, where four units need 2.84 V. A stronger R_M at every code
* would push the fast corner's V_C below the triode edge when cold. Both devices are switched
* at their gates to keep switches out of the signal current.
xna he t4 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; he = NAND(t4, t3)
xnb he t3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc he t4 hm vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2 hm t3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip ext he vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin ext he vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvn gx ext vc vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvp gx he vc vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsvo gx he vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xszn gz ext ret vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xszp gz he ret vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xszo gz he vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xre1 ret gx vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xre2 ret gz vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MIRROR
* Two units feed the replica and eight feed ret. The cascodes hold both drains near VCMZ.
xpa pa g vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpac rep pc pa vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpb pb g vdd vdd sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xpbc ret pc pb vdd sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* Fifth leg for the current of the fifth unit, switched at its gate outside the servo loop
xsgn gs ext g vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp gs he g vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsgo gs ext vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpe pe gs vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpec ret pc pe vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* WIRES
cwret ret vss 20f
cwrep rep vss 5f
cwg g vss 5f
cwpc pc vss 5f
cwtail tail vss 2f
cwd1 d1 vss 2f
cwgx gx vss 3f
cwgz gz vss 2f
cwgs gs vss 3f
.ends
