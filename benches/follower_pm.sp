VCMZ and VZPRE follower phase margins, broken at the feedback gate
.param ihold=0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vbias vbias 0 {vdd}
iib vbias ib dc 5u

* REFERENCE
* The closed reference supplies pb, zref and ib to the broken copies, which load them with gates only.
* Breaking a loop moves the feedback gate onto the injection node, so a dummy of that input
* device puts its capacitance back on each output.
xref vdd 0 ib vcm vcmz vzpre vcm_ref
cgvcmz vcmz 0 300f
cgvzpre vzpre 0 300f

* VCMZ FOLLOWER, RUNNING
* Gates of both VDIBAs, the return servo, the integrator and the preset, with wires
xrun vdd 0 xref.pb xref.zref fbrun outrun vcm_follower
rbreakrun outrun fbrun 1g
cinjrun fbrun injrun 1k
vinjrun injrun 0 dc 0 ac 1
cgrun outrun 0 300f
xgaterun xrun.t outrun xrun.t xrun.t sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* VCMZ FOLLOWER, EN LOW
* The z2 hold switch puts C2 behind R_S on the output, and the holds carry ihold.
xlow vdd 0 xref.pb xref.zref fblow outlow vcm_follower
rbreaklow outlow fblow 1g
cinjlow fblow injlow 1k
vinjlow injlow 0 dc 0 ac 1
cglow outlow 0 300f
xgatelow xlow.t outlow xlow.t xlow.t sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhold z2 vdd outlow 0 sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrs z2 zs 0 rppd w=1u l=9u b=0
xc2 zs 0 cap_cmim w=53.7u l=53.7u
cwz2 z2 0 20f
iholdlow outlow 0 dc {ihold}

* VZPRE FOLLOWER
xpre vdd 0 xref.pb ib fbpre outpre vcm_follower
rbreakpre outpre fbpre 1g
cinjpre fbpre injpre 1k
vinjpre injpre 0 dc 0 ac 1
cgpre outpre 0 300f
xgatepre xpre.t outpre xpre.t xpre.t sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
iholdpre outpre 0 dc {ihold/2}

.control
set num_threads=1

* Each loop is taken with no hold current and with 10 uA either way (5 uA on VZPRE),
* and the smallest margin is kept.
set pmz = 1000
set pmp = 1000
set fcz = 0
set fcp = 0
foreach hold 0 -10u 10u
  alterparam ihold = $hold
  reset
  ac dec 40 1k 1g
  foreach copy run low
    let loop = -v(out$copy) / v(fb$copy)
    let tdb = db(loop)
    let tph = 180 / pi * cph(loop)
    meas ac fc when tdb=0 fall=1
    meas ac ph find tph at=fc
    let pm = 180 + ph
    let fcmhz = fc / 1e6
    let worst = $pmz
    if pm < worst
      set pmz = "$&pm"
      set fcz = "$&fcmhz"
    end
  end
  let loop = -v(outpre) / v(fbpre)
  let tdb = db(loop)
  let tph = 180 / pi * cph(loop)
  meas ac fc when tdb=0 fall=1
  meas ac ph find tph at=fc
  let pm = 180 + ph
  let fcmhz = fc / 1e6
  let worst = $pmp
  if pm < worst
    set pmp = "$&pm"
    set fcp = "$&fcmhz"
  end
end
let pm_vcmz_deg = $pmz
let fc_vcmz_mhz = $fcz
let pm_vzpre_deg = $pmp
let fc_vzpre_mhz = $fcp
print pm_vcmz_deg fc_vcmz_mhz pm_vzpre_deg fc_vzpre_mhz
.endc
.end
