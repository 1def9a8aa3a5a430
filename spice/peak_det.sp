* peak_det_level
.subckt peak_det_level vdd vss ib vset vcm t tsense mid midsense y

* VSET BUFFER
* VSET sees gates only. The buffer sources the string current from the bias, so the
* setpoint does not depend on the source resistance of the pin.
xmv5 vs ib vss vss sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmv1 va vset vs vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv2 vb tsense vs vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv3 vb vb vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv4 va vb vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv6 t va vdd vdd sg13_hv_pmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; 3 uA at the density of xmv3
xmv7 t ib vss vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrcv va cv vss rppd w=0.5u l=57u b=0                                                ; nulling resistor, about 30 kOhm
xccv cv t cap_cmim w=26u l=26u                                                      ; 1 pF Miller

* LEVEL 2 VCM - VSET
* The loop holds the middle of the string at VCM, so y mirrors the buffered VSET about VCM.
* The lower leg is 10% short, which lifts y by about 48 mV and nulls the offset of the pulsed
* negative follower against its replica. That offset stays within 2 mV over the corners
* at the replica's 4:1 current ratio, so a resistor ratio can take it out.
xry1 t mid vss rppd w=0.5u l=48u b=9                                                ; 247 kOhm, about 2 uA
xry2 mid y vss rppd w=0.5u l=43.3u b=9                                              ; 0.902 of xry1
xmy5 ys ib vss vss sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmy1 ya midsense ys vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmy2 yo vcm ys vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmy3 ya ya vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmy4 yo ya vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmy7 y yo vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u ; about 2 uA at the density of xmy3
xmy6 y ib vss vss sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 4 uA, above the string current at every corner
xrcy yo cy vss rppd w=0.5u l=57u b=0
xccy cy y cap_cmim w=26u l=26u

* WIRING
cwt t vss 3f
cwva va vss 2f
cwyo yo vss 2f
cwmid mid vss 3f
cwy y vss 3f
.ends

* peak_det
.subckt peak_det vdd vss ib in vcm vset en det rep

* BIAS
xmb0 ib ib vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; 5 uA diode, Vov near 0.3 V
xmb1 pb ib vss vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; 1 uA into the PMOS reference
xmpb pb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 1 uA PMOS reference

* SETPOINT LEVELS
* The feedback gates of both loops are ports of the level block, so that a bench can
* break either loop on a gate.
xlevel vdd vss ib vset vcm t t mid mid y peak_det_level

* PEAK FOLLOWERS
xmp vdd in p vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u       ; positive peak onto xch
xmps1 p ib ps1 vss sg13_hv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; 0.1 uA droop, five in series
xmps2 ps1 ib ps2 vss sg13_hv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmps3 ps2 ib ps3 vss sg13_hv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmps4 ps3 ib ps4 vss sg13_hv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmps5 ps4 ib vss vss sg13_hv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchp p vss cap_cmim w=36u l=36u                                                     ; 2 pF hold
xmn vss in n n sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u         ; negative peak, own well
xmns1 n pb ns1 vdd sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; droop, two units in series
xmns2 ns1 pb vdd vdd sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchn n vss cap_cmim w=36u l=36u

* REPLICA FOLLOWERS
* The replicas run at a higher current so that their gate-source drop matches the
* mean drop of the pulsed peak followers.
xmpr vdd vset pr vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmprs pr ib vss vss sg13_hv_nmos w=0.5u l=3.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 7 times the droop
xmnr vss y nr nr sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Units equal to the droop units keep the 4:1 ratio over the process corners. A single
* short device here moved the null by 12 mV between ss_cold and ff_hot.
xmnrs1 nr pb vdd vdd sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnrs2 nr pb vdd vdd sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEVEL SHIFT OF THE NEGATIVE SIDE
xmsn vdd n ns vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsns ns ib vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 0.5 uA
xmsr vdd nr nrs vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsrs nrs ib vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DIFFERENCE PAIRS
xmta ta pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 1 uA tail
xma1 rep p ta ta sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma2 det pr ta ta sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb tb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq1 rep nrs tb tb sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmq2 det ns tb tb sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT LOADS
xmld det det vss vss sg13_hv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 1 uA, low gm for gain
xmlr rep rep vss vss sg13_hv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcfd det vss cap_cmim w=36u l=36u                                                   ; ripple pole near 0.5 MHz
xcfr rep vss cap_cmim w=36u l=36u

* RESET WHILE EN IS LOW
* Both holds are pulled, a few microamperes against their followers, to the zero-amplitude
* level, so the detector tracks from the first cycle after release. Left to the droop
* currents, the negative hold needs about 100 us to climb from 0 V after power-up and
* reads a false balance meanwhile.
xmenp enb en vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmenn enb en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp1 p enb rp vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; about 6 uA
xmrp2 rp enb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrn n en vdd vdd sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; about 6 uA
* The outputs are tied while EN is low, so they share the tail currents and sit at the
* balanced level. At release the integrator then sees no false error from a detector
* output that has drifted to ground with no current.
xmdr det enb rep vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
cwin in vss 20f
cwdet det vss 20f
cwrep rep vss 20f
cwp p vss 3f
cwn n vss 3f
cwenb enb vss 2f
cwns1 ns1 vss 1f
.ends
