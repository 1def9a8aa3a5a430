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
* Cross-coupled loads at 1.3 times the diodes set the hysteresis near 35 mV.
xm5 a b vdd vdd sg13_hv_pmos w=5.2u l=1u as=1.77p ad=1.77p ps=11.08u pd=11.08u
xm6 b a vdd vdd sg13_hv_pmos w=5.2u l=1u as=1.77p ad=1.77p ps=11.08u pd=11.08u

* GAIN STAGE
* The stage compares the two diode currents, so s switches where the latch flips.
xm7 s a vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7b c b vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm8c c c vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 s c vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm9 sb s vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 sb s vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 st sb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12 st sb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LEVEL SHIFTER
* Thick-oxide pull-downs take the 3.3 V swing on their gates, so the thin-oxide
* latch on VDDD never sees more than VDDD.
xm13 ln st vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm14 lp sb vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm15 ln lp vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm16 lp ln vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT DRIVER
xm17 fb lp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18 fb lp vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm19 fout fb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 pF load in a few ns
xm20 fout fb vddd vddd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* WIRING
cwin in vss 20f
cwa a vss 3f
cwb b vss 3f
cws s vss 3f
cwc c vss 3f
cwln ln vss 3f
cwlp lp vss 3f
cwfout fout vss 20f
.ends
