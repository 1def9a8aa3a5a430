.subckt range_garbled vdd vss in out
xn1 out in vss vss sg13_hv_nmos w=2u l=1..5u
.ends
