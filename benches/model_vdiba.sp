vdiba transconductance over the codes, buffer response and z-node admittance, real bias
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 ib ib2 ib3 ib4 ib5 ib6 ib7 bias_cgm
xref vdd 0 ib4 vcm vcmz vzpre vcm_ref
xu2 ib2 ib2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu3 ib3 ib3 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu6 ib6 ib6 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xu7 ib7 ib7 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vvc vc 0 2.4

* TRIM PINS
et4 d4 0 vdd 0 1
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
ecopy vret 0 vcm 0 1
vdp dp 0 dc 0 ac 1
edp pp vret dp 0 0.5
edn nn vret dp 0 -0.5
rp pp p 1k
rn nn n 1k

* DUT
xdut vdd 0 ib p n z w vcm vcmz 0 vc pga pgb pda pdb poa pob w vdiba
xtrim vdd 0 t4 t3 t2 t1 t0 pga pgb pda pdb poa pob trim_bank
ezh zh 0 vcmz 0 1
vzm z zh dc 0 ac 0

* LOAD ON w
rl w vret 10k
cl w vret 10p
cwl w 0 50f
cgates w 0 60f

.control
set num_threads=1

* BUFFER AND Z NODE AT CODE 16
* z is driven with the inputs quiet. The gain at 10 kHz is beta, and the complex gain at
* 1 MHz gives the lag.
alter vdp ac 0
alter vzm ac 1
ac dec 1 10k 1meg
let hb = -v(w)/v(z)
let beta_dc = mag(hb[0])
let beta_1mhz = mag(hb[2])
let beta_phase_deg = phase(hb[2])*180/pi
let yz = -i(vzm)
let rz_mohm = 1/real(yz[2])/1e6
print beta_dc beta_1mhz beta_phase_deg rz_mohm
destroy all

* TRANSCONDUCTANCE AT EVERY CODE
alter vzm ac 0
alter vdp ac 1
setplot const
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
  let g = mag(i(vzm))*1e6
  echo gm_us_$&const.code = $&g
  if const.code = 16
    let gm_phase_deg = phase(i(vzm))*180/pi
    print gm_phase_deg
  end
  setplot const
  destroy all
  let code = code + 1
end
.endc
.end
