* peak_det
.subckt peak_det vdd vss ib in vcm vset en det rep

* BIAS
xmb0 ib ib vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 5 uA diode, Vov near 0.3 V
xmb1 pb ib vss vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1 uA into the PMOS reference
xmpb pb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 1 uA PMOS reference

* LEVEL 2 VCM - VSET
* The two rppd return the setpoint current (about 2 uA) to the VSET pin.
xry1 vset mid vss rppd w=0.5u l=48u b=9                                          ; 247 kOhm, matched pair sets the mirror ratio
xry2 mid y vss rppd w=0.5u l=48u b=9
xmy1 ya vcm ys vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmy2 y mid ys vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmy3 ya ya vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmy4 y ya vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmy5 ys ib vss vss sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 2 uA tail
xmy6 y ib vss vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; 1 uA takes most of the setpoint current
xcy y vss cap_cmim w=20u l=20u                                                    ; 0.6 pF dominant pole of the level loop

* PEAK FOLLOWERS
xmp vdd in p vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; positive peak onto xch
xmps p ib vss vss sg13_hv_nmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 0.1 uA droop
xchp p vss cap_cmim w=36u l=36u                                                   ; 2 pF hold
xmn vss in n n sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; negative peak, own well
xmns n pb vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 0.1 uA droop
xchn n vss cap_cmim w=36u l=36u

* REPLICA FOLLOWERS
* The replicas run at a higher current so that their gate-source drop matches the
* mean drop of the pulsed peak followers.
xmpr vdd vset pr vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmprs pr ib vss vss sg13_hv_nmos w=0.5u l=14u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 0.18 uA
xmnr vss y nr nr sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnrs nr pb vdd vdd sg13_hv_pmos w=0.5u l=5.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.18 uA

* LEVEL SHIFT OF THE NEGATIVE SIDE
xmsn vdd n ns vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsns ns ib vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 0.5 uA
xmsr vdd nr nrs vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsrs nrs ib vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DIFFERENCE PAIRS
xmta ta pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 1 uA tail
xma1 rep p ta ta sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma2 det pr ta ta sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtb tb pb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq1 rep nrs tb tb sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq2 det ns tb tb sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT LOADS
xmld det det vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1 uA, low gm for gain
xmlr rep rep vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcfd det vss cap_cmim w=36u l=36u                                                 ; ripple pole near 0.5 MHz
xcfr rep vss cap_cmim w=36u l=36u

* RESET WHILE EN IS LOW
* Both holds are pulled, a few microamperes against their followers, to the zero-amplitude
* level, so the detector tracks from the first cycle after release. Left to the droop
* currents, the negative hold needs about 100 us to climb from 0 V after power-up and
* reads a false balance meanwhile.
xmenp enb en vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmenn enb en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp p enb vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; about 6 uA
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
cwy y vss 3f
cwmid mid vss 3f
cwenb enb vss 2f
.ends
