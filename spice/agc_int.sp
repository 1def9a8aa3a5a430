* agc_int
.subckt agc_int vdd vss ib det rep en vcmz r vc

* BIAS
xmb0 ib ib vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 5 uA diode
xmb1 pb ib vss vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1 uA into the PMOS reference
xmpb pb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 1 uA PMOS reference

* ENABLE
xmen1 enb en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen2 enb en vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ERROR INPUT
* While EN is low both pairs see det on both gates, so the proportional and
* integral currents sit at their zero-error values and V_C starts from the preset.
xmsr gr en rep vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsd gr enb det vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PROPORTIONAL PAIR
xmtp tp pb vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 2 uA tail
xmp1 pd det tp tp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; gm near 7 uS, linear over +-0.3 V
xmp2 pr gr tp tp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd pd pd vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr pr pr vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmps m pr vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; half of the pr side into the zero node

* INTEGRAL PAIR
xmti ti pb vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 0.25 uA tail
xmi1 id det ti ti sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; gm near 0.65 uS
xmi2 ir gr ti ti sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmida id id ida vss sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u      ; 16 um long as two 8 um units
xmidb ida id vss vss sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmira ir ir ira vss sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirb ira ir vss vss sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmxsa x ir xsa vss sg13_hv_nmos w=3.3u l=8u as=1.12p ad=1.12p ps=7.28u pd=7.28u     ; 1:3 sets the integral gain near 1.7e4 /s, long for DIBL
xmxsb xsa ir vss vss sg13_hv_nmos w=3.3u l=8u as=1.12p ad=1.12p ps=7.28u pd=7.28u
xmxda xa id xda vss sg13_hv_nmos w=3.3u l=8u as=1.12p ad=1.12p ps=7.28u pd=7.28u
xmxdb xda id vss vss sg13_hv_nmos w=3.3u l=8u as=1.12p ad=1.12p ps=7.28u pd=7.28u
xmxaa xa xa xaa vdd sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; long, since its Vsd differs from xmxb by 1.6 V
xmxab xaa xa vdd vdd sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxba x xa xba vdd sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxbb xba xa vdd vdd sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATOR NETWORK
xci x m cap_cmim w=81.6u l=81.6u                                                  ; 10 pF
xrz vc m vss rppd w=0.5u l=70u b=4                                                ; 180 kOhm, proportional gain near 0.3
xcp vc m cap_cmim w=25.8u l=25.8u                                                 ; 1 pF ripple pole near 0.9 MHz

* AMPLIFIER
xma0 ta pb vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 2 uA tail
xma1 o1 vcmz ta ta sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma2 o2 ng ta ta sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma3 o1 o2 vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma4 o2 o2 vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma5 vc o1 vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 4 uA, same Vgs as the mirror
xma6 vc pb vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; pulls V_C to within 0.1 V of VDD
xcc o1 oc cap_cmim w=36.5u l=36.5u                                                ; 2 pF Miller
xrc oc vc vss rppd w=0.5u l=48.5u b=1                                             ; 50 kOhm moves the zero to the left

* PRESET SWITCHING
* While EN is low the amplifier's inverting gate moves from the summing node to the VCMZ
* unit of the preset and the summing node is held at VCMZ. The amplifier then servoes V_C
* directly, and at release both gates sit at VCMZ, so V_C starts from the preset without
* a step.
xmg1 ng en x vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg2 ng enb r vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv3 x enb vcmz vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
cwvc vc vss 20f
cwx x vss 5f
cwm m vss 5f
cwgr gr vss 3f
cwng ng vss 3f
.ends
