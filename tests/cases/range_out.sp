* devices just outside the model cards, one limit each
.subckt range_out vdd vss in out
xshort out in vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlong out in vss vss sg13_hv_nmos w=2u
+ l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwide out in vss vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xnarrow out in vss vss sg13_hv_nmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xstub out out vdd vdd sg13_hv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlen out in vss vss sg13_hv_nmos w=2u l=0.42u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; legal for a PMOS only
xload out out vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
