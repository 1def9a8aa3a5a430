* preset
.subckt preset vdd vss nb en t4 t3 t2 t1 t0 vcmz vzpre vc r rb rbs act enint

* BIAS
xnr pbl nb vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 2.5 uA from the integrator's 5 uA diode
xpr pbl pbl vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* INTERNAL ENABLE
* A 50 nA charge on 1 pF holds the preset on for about 30 us after the bias starts, so a
* part powered up with EN tied high starts like an EN edge.
xpp pc pbl vdd vdd sg13_hv_pmos w=0.4u l=8u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xcpor pc vss cap_cmim w=25.8u l=25.8u
xi1p pn pc vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; long, the input ramps slowly
xi1n pn pc vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2p por pn vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n por pn vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1p enn en vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe1n enn en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2p enp enn vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe2n enp enn vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgap act enp vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; act = NAND(EN, por)
xgbp act por vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgan act enp ga vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbn ga por vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeip enint act vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xein enint act vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CODE-SCALED CURRENT
* A copy of VDIBA1's output mirror with its own trim bank gives I_T in proportion to
* B(code), as beta gm1 goes, so the preset follows the trim code.
xbi bi nb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; 1.25 uA
xbd bi bi vdd vdd sg13_hv_pmos w=27u l=1u ng=54 as=5.28p ad=5.13p ps=49.12u pd=47.52u
xbo bo bi vdd vdd sg13_hv_pmos w=21.4u l=1u ng=43 as=4.141p ad=4.141p ps=38.54u pd=38.54u
xbank vdd vss t4 t3 t2 t1 t0 bi vdd bi vdd bo vdd trim_bank
xbr bo bo vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt r bo vss vss sg13_hv_nmos w=3.3u l=4u as=1.122p ad=1.122p ps=7.48u pd=7.48u      ; I_T, sets the preset near 7% above equilibrium

* REPLICA
* Two R_M units at VCMZ and VZPRE see the same mirrored current, less I_T for the unit at
* VCMZ. The integrator's amplifier sets V_C for VCMZ on that unit and the slope servo holds
* the other at VZPRE, so G_M (VZPRE - VCMZ) = 4 I_T.
xmr1 r vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 r r vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1b rb vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2b rb rb vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmma r pm vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=85.4u pd=45.52u       ; matched pair, their mismatch is a share of I_T
xmmb rb pm vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=85.4u pd=45.52u
xmmd pm pm vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmmn pm so vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SLOPE SERVO
* Its input rbs is tied to rb at the top level, and the phase-margin bench opens the loop there.
xmst st pbl vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; 2 uA tail
xmsa sa vzpre st st sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsb so rbs st st sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsla sa sa vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmslb so sa vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs so vss cap_cmim w=25.8u l=25.8u                                                      ; 1 pF
* The servo must stay faster than the amplifier's loop through the VCMZ unit, which alone
* has the wrong sign. Slowed to 12 pF for 62 degrees, it let V_C run off at power-up.

* WIRING
cwr r vss 3f
cwpm pm vss 5f
cwso so vss 3f
cwbi bi vss 5f
cwbo bo vss 5f
cwact act vss 10f
cwenint enint vss 10f
.ends
