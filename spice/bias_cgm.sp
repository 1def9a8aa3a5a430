.subckt bias_cgm vdd vss ib1 ib2 ib3 ib4 ib5 ib6 ib7

* CORE
* 2.5 uA per branch, set by the rppd R_B and the 1:4 NMOS ratio
xp1 pa pg vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; mirror unit, Vov near 0.3 V
xp1c na pc pa vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; cascode unit
xp2 pb pg vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2c pg pc pb vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1 na na vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; long L keeps CLM out of the ratio
xn2 pg na ns vss sg13_hv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    ; four units
xrb ns vss vss rppd w=1u l=170u b=0                                                    ; R_B, sets 1/(K' R^2)

* CASCODE BIAS
* The diode at a quarter of the cascode W/L leaves about 0.45 V across every mirror device.
xn3 pc na vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp3 pc pc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START-UP
* The pull-up is 100 um long, ten units in series, so that it draws a fraction of a
* microampere once the core runs.
xs1a s1 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1b s2 vss s1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1c s3 vss s2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1d s4 vss s3 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1e s5 vss s4 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1f s6 vss s5 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1g s7 vss s6 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1h s8 vss s7 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1i s9 vss s8 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1j st vss s9 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs2 st na vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 pg st na vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUTS
* 5 uA each, two mirror units and two cascode units
xo1 o1 pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo1c ib1 pc o1 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo2 o2 pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo2c ib2 pc o2 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3 o3 pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo3c ib3 pc o3 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4 o4 pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo4c ib4 pc o4 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo5 o5 pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo5c ib5 pc o5 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo6 o6 pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo6c ib6 pc o6 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo7 o7 pg vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xo7c ib7 pc o7 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* WIRES
cwpg pg vss 10f
cwpc pc vss 10f
cwna na vss 3f
cwst st vss 2f
cwns ns vss 3f
cwpa pa vss 2f
cwpb pb vss 2f
cws1 s1 vss 1f
cws2 s2 vss 1f
cws3 s3 vss 1f
cws4 s4 vss 1f
cws5 s5 vss 1f
cws6 s6 vss 1f
cws7 s7 vss 1f
cws8 s8 vss 1f
cws9 s9 vss 1f
cwib1 ib1 vss 20f
cwib2 ib2 vss 20f
cwib3 ib3 vss 20f
cwib4 ib4 vss 20f
cwib5 ib5 vss 20f
cwib6 ib6 vss 20f
cwib7 ib7 vss 20f
.ends
