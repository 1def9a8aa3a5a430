.subckt rm_return vdd vss ib vcmz vc ret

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

* MIRROR
* Two units feed the replica and eight feed ret. The cascodes hold both drains near VCMZ.
xpa pa g vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpac rep pc pa vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpb pb g vdd vdd sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xpbc ret pc pb vdd sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* WIRES
cwret ret vss 20f
cwrep rep vss 5f
cwg g vss 5f
cwpc pc vss 5f
cwtail tail vss 2f
cwd1 d1 vss 2f
.ends
