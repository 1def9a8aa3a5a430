* Livquad top level
.subckt livquad vdd vss vddd en t4 t3 t2 t1 t0 vset vcm vo1 vo2 fout

* BIAS AND REFERENCES
xbias vdd vss ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias_cgm
xref vdd vss ib4 vcm vcmz vzpre vcm_ref

* OSCILLATOR CORE
* VO1 is the w output of VDIBA2 and VO2 that of VDIBA1, so VO2 leads VO1.
xvdiba1 vdd vss ib1 vo1 vo2 z1 vo2 vcm vcmz z1 vc pga1 pgb1 pda1 pdb1 poa1 pob1 vo2 vdiba
xtrim1 vdd vss t4 t3 t2 t1 t0 pga1 pgb1 pda1 pdb1 poa1 pob1 trim_bank
xvdiba2 vdd vss ib2 vcm vo2 z2 vo1 vcm vcmz vss vc pga2 pgb2 pda2 pdb2 poa2 pob2 vo1 vdiba
xtrim2 vdd vss t4 t3 t2 t1 t0 pga2 pgb2 pda2 pdb2 poa2 pob2 trim_bank
xreturn vdd vss ib3 vcmz vc z1 t4 t3 rm_return

xc1 z1 vss cap_cmim w=50.9u l=50.9u                   ; C1 3.9 pF, smaller than C2 to balance the outputs
xrs z2 zs vss rppd w=1u l=10.8u b=0                  ; R_S lead, cancels buffer 2 lag and the rhigh lag of VDIBA2 at 1 MHz
xc2 zs vss cap_cmim w=53.7u l=53.7u                   ; C2 4.35 pF

* EN HOLDS
* While the internal enable act is high, z1 sits at VZPRE and z2 at VCMZ, and both release
* on one edge. z2 is held stiffly, since the switch resistance times beta gm2 would move VO1.
xpreset vdd vss ib6 en t4 t3 t2 t1 t0 vcmz vzpre vc r rb rb act enint preset
xhold1 z1 act vzpre vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; about 3 kOhm on
xhold2 z2 act vcmz vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; about 300 Ohm on

* AMPLITUDE LOOP
xpeak vdd vss ib5 vo1 vcm vset enint det rep peak_det
xagc vdd vss ib6 det rep enint vcmz r vc agc_int

* SLICER
xslice vdd vss vddd ib7 vo1 vcm fout slicer

* WIRES
cwz1 z1 vss 20f
cwz2 z2 vss 20f
cwvo1 vo1 vss 50f
cwvo2 vo2 vss 50f
cwvc vc vss 20f
cwvcm vcm vss 30f
cwvcmz vcmz vss 30f
cwact act vss 10f
cwrb rb vss 3f
.ends livquad
