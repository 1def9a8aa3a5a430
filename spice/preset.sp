* preset
.subckt preset vdd vss nb en t4 t3 t2 t1 t0 vcmz vzpre vc r rb rbs act enint

* BIAS
xnr pbl nb vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 2.5 uA from the integrator's 5 uA diode
xpr pbl pbl vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* INTERNAL ENABLE
* A 60 nA charge on 1 pF holds the preset on for about 17 us after the bias starts (22 us at
* ss_cold). It is a timer and not a supply monitor, so EN must still be driven. At code 0,
* where V_C has the longest way down from the rail, V_C is within 1% of its preset about
* 2 us before the release at tt and ss_cold, so this delay must not be cut further.
xpp pc pbl vdd vdd sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
xgbn ga por gl vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The release edge of act is limited to 0.6 uA, so act falls in about 0.3 us. A fast release
* let VCMZ dip by 0.17 V as the z2 hold let go, and the first period at code 31 and ff_hot
* came out 30% large.
xglim gl nb vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeip enint act vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xein enint act vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CODE-SCALED CURRENT
* A copy of VDIBA1's output mirror with its own trim bank gives I_T in proportion to
* B(code), as beta gm1 goes, so the preset follows the trim code.
xbi bi nb vss vss sg13_hv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u        ; 1.25 uA, large for matching
xbd bi bi vdd vdd sg13_hv_pmos w=27u l=1u ng=54 as=5.28p ad=5.13p ps=49.12u pd=47.52u
xbo bo bi vdd vdd sg13_hv_pmos w=21.4u l=1u ng=43 as=4.141p ad=4.141p ps=38.54u pd=38.54u
xbank vdd vss t4 t3 t2 t1 t0 bi vdd bi vdd bo vdd trim_bank
xbr bo bo vss vss sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; large for matching, as xmt
xmt r bo vss vss sg13_hv_nmos w=7u l=8u as=2.38p ad=2.38p ps=14.68u pd=14.68u         ; I_T, sets the preset about 7% above equilibrium at code 16 and tt

* R_M EXTENSION
* A fifth diode leg on bo cuts I_T to 4/5 from code 24 up, where the core has a fifth R_M unit.
xena he t4 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; he = NAND(t4, t3)
xenb he t3 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenc he t4 hm vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xend hm t3 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xexp ext he vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xexn ext he vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbn gbo ext bo vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp gbo he bo vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbo gbo he vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbe bo gbo vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; a quarter of xbr

* REPLICA
* Two R_M units at VCMZ and VZPRE see the same mirrored current, less I_T for the unit at
* VCMZ. The integrator's amplifier sets V_C for VCMZ on that unit and the slope servo holds
* the other at VZPRE, so G_M (VZPRE - VCMZ) = 4 I_T. Each unit's triode device is three
* strings of three of the core's own device, the same W/L at nine times the area, since a
* threshold offset between the two units moves V_C by about V_ds / window (near 8) times the
* offset.
xmr1a1 r vc ua1 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1a2 ua1 vc ua2 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1a3 ua2 vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1b1 r vc ub1 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1b2 ub1 vc ub2 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1b3 ub2 vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1c1 r vc uc1 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1c2 uc1 vc uc2 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr1c3 uc2 vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 r r vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1a1 rb vc wa1 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1a2 wa1 vc wa2 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1a3 wa2 vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1b1 rb vc wb1 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1b2 wb1 vc wb2 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1b3 wb2 vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1c1 rb vc wc1 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1c2 wc1 vc wc2 vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1c3 wc2 vc vss vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2 rb rb vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
xcs so cs cap_cmim w=73u l=73u                                                           ; 8 pF
xrcs cs vss vss rppd w=0.5u l=7.5u b=0                                                   ; 4 kOhm, zero near the pole of pm
* The servo must stay faster than the amplifier's loop through the VCMZ unit, which alone
* has the wrong sign. With 1 pF it crossed near 7 MHz with no margin and ran in a limit
* cycle that pulled V_C low at code 0. 8 pF with a zero near the mirror pole crosses at 1.2 to
* 2.8 MHz with about 70 degrees, and V_C settles within 4 us of a step of VZPRE.

* WIRING
cwr r vss 3f
cwpm pm vss 5f
cwso so vss 3f
cwcs cs vss 3f
cwbi bi vss 5f
cwbo bo vss 5f
cwgbo gbo vss 2f
cwact act vss 10f
cwenint enint vss 10f
.ends
