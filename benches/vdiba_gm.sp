vdiba transconductance and z-node admittance
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
iib vdd ib 5u
ecm vcm 0 vdd 0 0.58
ivz vdd vcmz 5u
xnz vcmz vcmz 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vvc vc 0 2.4

* TRIM AT CODE 16
vtrh th 0 {vdd}
rt4 t4 th 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* INPUTS
* The differential drive is split evenly around VCM through 1 kOhm sources.
vdp dp 0 dc 0 ac 0.5 sin(0 0.355 1meg)
edp pp vcm dp 0 1
edn nn vcm dp 0 -1
rp pp p 1k
rn nn n 1k

* DUT
xdut vdd 0 ib p n z w vcm vcmz 0 vc pga pgb pda pdb poa pob w vdiba
xtrim vdd 0 t4 t3 t2 t1 t0 pga pgb pda pdb poa pob trim_bank
ezh zh 0 vcmz 0 1
vzm z zh dc 0 ac 0

* LOAD ON w
ecmo cmo 0 vcm 0 1
rl w cmo 10k
cl w cmo 10p
cwl w 0 50f

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
print idd_ua

ac lin 1 1meg 1meg
let gm_us = mag(i(vzm))/1*1e6
let gm_phase_deg = phase(i(vzm))*180/pi
print gm_us gm_phase_deg

alter vdp ac 0
alter vzm ac 1
ac lin 1 1meg 1meg
let yz = -i(vzm)
let rz_mohm = 1/real(yz)/1e6
let cz_pf = imag(yz)/(2*pi*1e6)*1e12
print rz_mohm cz_pf

alter vzm ac 0
tran 1.953125n 4.998046875u 1u
linearize i(vzm)
set specwindow=none
fft i(vzm)
let hd3_pct = mag(i(vzm)[12])/mag(i(vzm)[4])*100
print hd3_pct
.endc
.end
