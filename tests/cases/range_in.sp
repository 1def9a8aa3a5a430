* every device on or inside the limits
.subckt range_in vdd vss in out
xn1 out in vss vss sg13_hv_nmos w=0.3u l=450n as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn2 out in vss vss sg13_hv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=85.4u pd=45.52u ; 10 um fingers
xp1 out out vdd vdd sg13_hv_pmos
+ w = 2u
+ l = 0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 out out vdd vdd sg13_hv_pmos w=10e-6 l=1e-5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlv out in vss vss sg13_lv_nmos w=1u l=0.13u
xp3 out out vdd vdd sg13_hv_pmos w=1u l=2u $ inline comment l=20u
.ends
