vdiba transconductance over the trim codes
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
iib vdd ib 5u
ecm vcm 0 vdd 0 0.58
ivz vdd vcmz 5u
xnz vcmz vcmz 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vvc vc 0 2.4

* TRIM PINS
* Each pin follows VDD times its bit, set by the loop below.
et4 d4 0 vdd 0 0
et3 d3 0 vdd 0 0
et2 d2 0 vdd 0 0
et1 d1 0 vdd 0 0
et0 d0 0 vdd 0 0
rt4 d4 t4 1k
rt3 d3 t3 1k
rt2 d2 t2 1k
rt1 d1 t1 1k
rt0 d0 t0 1k

* INPUTS
vdp dp 0 dc 0 ac 1
edp pp vcm dp 0 0.5
edn nn vcm dp 0 -0.5
rp pp p 1k
rn nn n 1k

* DUT
xdut vdd 0 ib p n z w vcm vcmz 0 vc pga pgb pda pdb poa pob w vdiba
xtrim vdd 0 t4 t3 t2 t1 t0 pga pgb pda pdb poa pob trim_bank
ezh zh 0 vcmz 0 1
vzm z zh 0
ecmo cmo 0 vcm 0 1
rl w cmo 10k
cl w cmo 10p

.control
set num_threads=1
op
setplot const
let gmv = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor((code - 16*b4)/8)
  let b2 = floor((code - 16*b4 - 8*b3)/4)
  let b1 = floor((code - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = code - 16*b4 - 8*b3 - 4*b2 - 2*b1
  alter et4 gain = $&b4
  alter et3 gain = $&b3
  alter et2 gain = $&b2
  alter et1 gain = $&b1
  alter et0 gain = $&b0
  ac lin 1 1meg 1meg
  let const.gmv[const.code] = mag(i(vzm))*1e6
  setplot const
  destroy ac1
  let code = code + 1
end
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = (gmv[k+1]/gmv[k] - 1)*100
  let k = k + 1
end
let gm0_us = gmv[0]
let gm8_us = gmv[8]
let gm16_us = gmv[16]
let gm24_us = gmv[24]
let gm31_us = gmv[31]
let span = gmv[31]/gmv[0]
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
print gm0_us gm8_us gm16_us gm24_us gm31_us span step_max_pct step_min_pct
print gmv steps
.endc
.end
