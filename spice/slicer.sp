* slicer
.subckt slicer vdd vss vddd ib in vcm fout

* BIAS
xmb0 ib ib vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 5 uA diode

* COMPARATOR
xmt t ib vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; 5 uA tail
xm1 a in t vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 b vcm t vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 a a vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 b b vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cross-coupled loads at 1.3 times the diodes give about 20 mV of hysteresis at FOUT.
xm5 a b vdd vdd sg13_hv_pmos w=5.2u l=1u as=1.77p ad=1.77p ps=11.08u pd=11.08u
xm6 b a vdd vdd sg13_hv_pmos w=5.2u l=1u as=1.77p ad=1.77p ps=11.08u pd=11.08u

* LEVEL SHIFT
* The latch's two diode currents are copied down into thin-oxide diodes, which hold both
* copies under 0.6 V, and compared at o on the VDDD side. A 3.3 V gain stage with inverters
* and a cross-coupled shifter did the same with four more rail-to-rail edges, which cost a
* quarter more simulation time in every whole-circuit run.
xm7 na a vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7b nb b vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm8a na na vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8b nb nb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 pu na vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 pu pu vddd vddd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 o pu vddd vddd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; the a copy pulls o up
xm12 o nb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; the b copy pulls it down

* OUTPUT DRIVER
xm17 fb o vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18 fb o vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm19 fout fb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 pF load in a few ns
xm20 fout fb vddd vddd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* WIRING
cwin in vss 20f
cwa a vss 3f
cwb b vss 3f
cwna na vss 3f
cwnb nb vss 3f
cwpu pu vss 3f
cwo o vss 3f
cwfout fout vss 20f
.ends
