* slicer
.subckt slicer vdd vss vddd ib in vcm fout

* BIAS
xmb0 ib ib vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 5 uA diode

* COMPARATOR
* xm1 is wider than xm2, so with VO1 held at VCM the a side wins and FOUT rests high
* instead of between the rails.
xmt t ib vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 2.5 uA tail
xm1 a in t vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 b vcm t vss sg13_hv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xm3 a a vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 b b vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Standing sinks keep the idle side and its copies conducting. A diode that is let go
* collapses towards its rail, and waking it again forces short time steps.
xmka a ib vss vss sg13_hv_nmos w=0.6u l=10u as=0.2p ad=0.2p ps=1.88u pd=1.88u     ; 0.3 uA
xmkb b ib vss vss sg13_hv_nmos w=0.6u l=10u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* HYSTERESIS
* While FOUT is high, xmhs lets xmh pull 1 uA more from the a side. Its gate is fd rather
* than FOUT, because fd stays low while FOUT only creeps up through rn ahead of the edge.
xmh a ib h vss sg13_hv_nmos w=0.8u l=4u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmhs h fd vss vss sg13_lv_nmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* LEVEL SHIFT
xm7 na a vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; half copies
xm7b nb b vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8a na na vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8b nb nb vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 pu na vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 pu pu vddd vddd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
* FOUT is the comparison node itself. It ramps at the difference of the two copies (up to
* about 9 uA) into its load, and rp and rn round off its arrival at each rail. An edge then
* spans about 100 ns with no node that snaps, which keeps the simulator's steps long in
* every whole-circuit run. The fingers match the diodes' width, since narrow-width effects
* skewed a wide output against a narrow diode.
xm11 fu pu vddd vddd sg13_lv_pmos w=5u l=1u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u
xrp fu fout vss rhigh w=0.5u l=4.57u b=0                                           ; 15 kOhm
xrn fout fd vss rhigh w=0.5u l=10.7u b=0                                           ; 35 kOhm
xm12 fd nb vss vss sg13_lv_nmos w=3u l=1u ng=6 as=1.02p ad=1.02p ps=10.1u pd=10.1u

* WIRING
cwin in vss 20f
cwt t vss 3f
cwa a vss 3f
cwb b vss 3f
cwh h vss 3f
cwna na vss 3f
cwnb nb vss 3f
cwpu pu vss 3f
cwfu fu vss 3f
cwfd fd vss 3f
cwfout fout vss 20f
.ends
