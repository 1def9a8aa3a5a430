slicer delay, duty cycle and hysteresis
.param vcmv={0.58*vdd} sa=0.5 ta=0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbias vddb 0 {vdd}
iib vddb ib 5u
vcm vcm 0 {vcmv}

* VO1 FROM THE BUFFER
* sa sets the 1 MHz sine; ta sets a slow triangle of 0.1 V peak for the hysteresis.
vsin vs1 0 sin({vcmv} {sa} 1meg 0 0 0)
vtri vo1src vs1 pwl(0 0 1u {-0.1*ta} 21u {0.1*ta} 41u {-0.1*ta})
rin vo1src vo1 1k
cin vo1 0 0.2p

xdut vdd 0 vddd ib vo1 vcm fout slicer
cload fout 0 0.5p

.control
set num_threads=1
tran 0.2n 12u 0 0.5n
let vrel = v(vo1) - v(vcm)
let fo = v(fout) - v(vddd) / 2
meas tran tdr trig vrel val=0 rise=1 td=4.2u targ fo val=0 rise=1 td=4.2u
meas tran tdf trig vrel val=0 fall=1 td=4.2u targ fo val=0 fall=1 td=4.2u
meas tran tr1 when fo=0 rise=1 td=4u
meas tran tf1 when fo=0 fall=1 td=tr1
meas tran tr2 when fo=0 rise=2 td=4u
meas tran iavg avg i(vdd) from=4u to=12u
meas tran idavg avg i(vddd) from=4u to=12u
let delay_ns = (tdr + tdf) / 2 * 1e9

* EDGE TIMES, 10 TO 90%
let ten_pct = 0.1 * v(vddd)[0]
let ninety_pct = 0.9 * v(vddd)[0]
meas tran trise trig v(fout) val=$&ten_pct rise=1 td=4.2u targ v(fout) val=$&ninety_pct rise=1 td=4.2u
meas tran tfall trig v(fout) val=$&ninety_pct fall=1 td=4.2u targ v(fout) val=$&ten_pct fall=1 td=4.2u
let rise_ns = trise * 1e9
let fall_ns = tfall * 1e9

* RISING EDGES OF FOUT
* Eight cycles from 4 us must give exactly eight, so a chattering or missing edge shows.
let high = fo gt 0
let last = length(high) - 1
let steps = high[1,last] - high[0,last - 1]
let later = time[1,last]
let rising = (steps gt 0) * (later gt 4u)
let edges = mean(rising) * length(rising)
let duty_pct = (tf1 - tr1) / (tr2 - tr1) * 100
let idd_ua = -iavg * 1e6
let iddd_ua = -idavg * 1e6
print delay_ns duty_pct edges idd_ua iddd_ua rise_ns fall_ns

alterparam sa = 0
alterparam ta = 1
reset
tran 5n 41u 0 20n
let vrel = v(vo1) - v(vcm)
let fo = v(fout) - v(vddd) / 2
let vup = 1
let vdn = 1
meas tran vup find vrel when fo=0 rise=1
meas tran vdn find vrel when fo=0 fall=1
if vup < 1
  if vdn < 1
    let hyst_mv = (vup - vdn) * 1000
    print hyst_mv
  end
end
.endc
.end
