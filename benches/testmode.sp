Livquad test mode, meter RTL on FOUT through d_cosim
* The meter and its stimulus around a FOUT node. benches/testmode.tcl puts the whole-circuit
* fixture ahead of this and sets t_clock, t_start, t_stop and gate_cycles, the last one
* equal to the gate compiled into meter.vvp.

* CLOCK, RESET AND START
* CLK starts 1 us ahead of START, since 10 MHz edges over the power-up would only add time
* points. RST_N is released halfway between.
vclk clk_src 0 pulse(0 {vddd} {t_clock} 2n 2n 48n 100n)
rclk clk_src clk 200
cclk clk 0 20f
vrst rst_src 0 pwl(0 0 {(t_clock + t_start) / 2} 0 {(t_clock + t_start) / 2 + 5n} {vddd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 5n} {vddd})
rstart start_src start 1k
vlow low 0 0

* METER
* One threshold at VDDD/2 for every input, so no input passes through an unknown state,
* and the edge count below uses the same level.
ain [clk rst_n fout start low low] [dclk drst dfin dstart dsdi dload] meter_in
.model meter_in adc_bridge(in_low={vddd / 2} in_high={vddd / 2})
ameter [dclk drst dfin dstart dsdi dload] [dsdo dpass ddone] meter
.model meter d_cosim simulation="ivlng" sim_args=["meter.vvp"]
aout [dsdo dpass ddone] [sdo pass done] meter_out
.model meter_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)

.csparam t_stop={t_stop} gate_cycles={gate_cycles} vth={vddd / 2}

.control
set num_threads=1
* An A device makes ngspice drop trtol from 7 to 1 for the whole run, which took 1.44 times
* the time points and 1.3 times the CPU time at tt. 7 is what every other whole-circuit
* bench runs at.
set xtrtol=7
save v(clk) v(fout) v(sdo) v(done)
tran 2n $&t_stop 0 10n

* GATE
* With s the CLK edge that first samples START high, the meter counts the FIN edges that
* arrive after edge s and up to edge s + G, and DONE rises on edge s + G + 2. The two
* periods are those of the synchroniser.
let period = 100n
let t_done = -1
meas tran t_done when v(done)=$&vth rise=1
if t_done lt 0
  echo testmode error: DONE never rises
  quit 1
end
let t_look = t_done - period / 2
let t_close = -1
meas tran t_close when v(clk)=$&vth rise=1 td=$&t_look
if t_close lt 0
  echo testmode error: no CLK edge under DONE
  quit 1
end
let t_gate_end = t_close - 2 * period
let t_gate_start = t_gate_end - gate_cycles * period

* EDGES OF THE SAME FOUT INSIDE THE GATE
* A crossing that does not exist leaves the sentinel past the gate, which ends the count.
let edges = 0
let t_edge = 0
while t_edge le t_gate_end
  let rank = edges + 1
  let t_edge = 1e9
  meas tran t_edge when v(fout)=$&vth rise=$&rank td=$&t_gate_start
  if t_edge le t_gate_end
    let edges = edges + 1
  end
end

* COUNT OFF SDO
* Bit 15 - k is on SDO during the k-th CLK period after DONE, read at its middle.
let count = 0
let bit_index = 0
while bit_index lt 16
  let t_bit = t_close + (bit_index + 0.5) * period
  let level = -1
  meas tran level find v(sdo) at=$&t_bit
  if level lt 0
    echo testmode error: SDO not read at bit $&bit_index
    quit 1
  end
  if abs(level - vth) lt 0.8 * vth
    echo testmode error: SDO between levels at bit $&bit_index
    quit 1
  end
  let count = 2 * count + (level gt vth)
  let bit_index = bit_index + 1
end

let count_error = abs(count - edges)
let gate_us = gate_cycles * period * 1e6
echo testmode: gate_us = $&gate_us
echo testmode: edges = $&edges
echo testmode: count = $&count
echo testmode: count_error = $&count_error
rusage all
.endc
.end
