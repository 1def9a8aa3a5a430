* vcm_follower
* Two-stage follower. It sources up to 20 uA and sinks far more, for the EN-low holds.
* The feedback gate is a port of its own, so that a bench can break the loop there.
.subckt vcm_follower vdd vss pb in fb out
xt t pb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 2 uA tail
xa a fb t t sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u            ; bulk on source for headroom at ss
xb b in t t sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xna a a vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb b a vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno out b vss vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u     ; twenty times xnb, so no systematic offset
xpo out pb vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u     ; 20 uA, above the most a VDIBA output can pull from a hold
xrc b c vss rppd w=0.5u l=57u b=0                                                         ; nulling resistor, about 30 kOhm
xcc c out cap_cmim w=36.5u l=36.5u                                                        ; 2 pF Miller, for C2 behind the z2 hold
cwa a vss 2f
cwb b vss 2f
.ends

.subckt vcm_ref vdd vss ib vcm vcmz vzpre

* VCM DIVIDER
* 8 units over 11 gives 0.579 VDD, about 5 uA at 3.3 V. Equal units keep the head resistance out of the ratio.
xrt1 vdd dt1 vss rppd w=0.5u l=66u b=0
xrt2 dt1 dt2 vss rppd w=0.5u l=66u b=0
xrt3 dt2 dt3 vss rppd w=0.5u l=66u b=0
xrt4 dt3 dt4 vss rppd w=0.5u l=66u b=0
xrt5 dt4 dt5 vss rppd w=0.5u l=66u b=0
xrt6 dt5 dt6 vss rppd w=0.5u l=66u b=0
xrt7 dt6 dt7 vss rppd w=0.5u l=66u b=0
xrt8 dt7 vcm vss rppd w=0.5u l=66u b=0
xrb1 vcm db1 vss rppd w=0.5u l=66u b=0
xrb2 db1 db2 vss rppd w=0.5u l=66u b=0
xrb3 db2 db3 vss rppd w=0.5u l=66u b=0
xrb4 db3 db4 vss rppd w=0.5u l=66u b=0
xrb5 db4 db5 vss rppd w=0.5u l=66u b=0
xrb6 db5 db6 vss rppd w=0.5u l=66u b=0
xrb7 db6 db7 vss rppd w=0.5u l=66u b=0
xrb8 db7 db8 vss rppd w=0.5u l=66u b=0
xrb9 db8 db9 vss rppd w=0.5u l=66u b=0
xrb10 db9 db10 vss rppd w=0.5u l=66u b=0
xrb11 db10 vss vss rppd w=0.5u l=66u b=0

* Split the decoupling in the same ratio so that VCM follows VDD at high frequency too.
xcvt vdd vcm cap_cmim w=44u l=44u    ; 2.9 pF
xcvb vcm vss cap_cmim w=37u l=37u    ; 2.1 pF

* Z REFERENCES
* ib through R_Z into the diode, so VZPRE sits 0.12 V above VCMZ. L matches the R_M devices.
xrza ib zr vss rhigh w=0.5u l=1.35u b=0                                                      ; rhigh share as in R_DEG, so the preset tracks gm over corners
xrz zr zref vss rppd w=0.5u l=38.2u b=0                                                     ; R_Z, about 24 kOhm with xrza
xmz zref zref vss vss sg13_hv_nmos w=7.5u l=8u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u     ; V_T + 0.32 V at 5 uA

* BUFFER BIAS
xnb pb zref vss vss sg13_hv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; 2 uA copy of ib
xpb pb pb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FOLLOWERS
xfz vdd vss pb zref vcmz vcmz vcm_follower
xfp vdd vss pb ib vzpre vzpre vcm_follower

* WIRES
cwvcm vcm vss 20f
cwvcmz vcmz vss 20f
cwvzpre vzpre vss 20f
cwib ib vss 5f
cwzref zref vss 3f
cwpb pb vss 5f
.ends
