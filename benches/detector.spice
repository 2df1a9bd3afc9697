* detector: rectifier, threshold stand-in and comparator on a slow amplitude triangle
.include benches/detector_parts.spice
.options method=gear reltol=1e-4
.param t0=500n amax=2u ramp=3.6u vt_r=5.55k cmp_offset=8m    ; the comparator_offset row's 3 sigma limit

* SUPPLIES AND CONTROL
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdn 0 pulse(0 {vddd} 20n 0.2n 0.2n 1 2)
xipd pd pdn vddd 0 sg13g2_inv_1
vst stn 0 pulse(0 {vddd} 300n 0.2n 0.2n 1 2)
xist settle stn vddd 0 sg13g2_inv_1
vsb sbn 0 pulse({vddd} 0 13.5n 0.1n 0.1n 9.9n 20n)
xisb strobe sbn vddd 0 sg13g2_inv_1

* NOMINAL DETECTOR
xsa tpa tna 0 tia_source amp={amax} t0={t0} mean=0 ramp={ramp}
xta vthpa vthna pd 0 threshold_standin r={vt_r}
xba iba pd 0 bias_standin
xra vdda 0 pd tpa tna vthpa vthna settle enva refa iba rectifier
xca vdda 0 pd enva refa strobe qa comparator
xla qla qa vddd 0 sg13g2_inv_1

* SECOND COMPARATOR ON THE SAME ENVELOPE, ITS 3 SIGMA OFFSET IN SERIES WITH INP
vos envbo enva {cmp_offset}
xcb vdda 0 pd envbo refa strobe qb comparator
xlb qlb qb vddd 0 sg13g2_inv_1

* COMPARATOR ALONE, 1 MV STEP AT 2 US
erc refc 0 refa 0 1
vstep inc refc pwl(0 -1m 2.005u -1m 2.006u 1m)
xcc vdda 0 pd inc refc strobe qc comparator
xlc qlc qc vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdda) v(qa) v(qb) v(qc) v(enva) v(refa) v(strobe) v(vthpa) v(vthna) v(xra.ref_op) v(xra.ref_on)
tran 0.5n 7.7u

let tstart = 500e-9
let amax = 2
let ramp = 3.6e-6
let vsup = 0
meas tran vsup find v(vdda) at=100n
let half = vsup / 2

* first detection going up, last going down
let tup = -1
let tdown = -1
meas tran tup when v(qa)=$&half rise=1 from=500n
meas tran tdown when v(qa)=$&half fall=last from=500n
let tupb = -1
let tdownb = -1
meas tran tupb when v(qb)=$&half rise=1 from=500n
meas tran tdownb when v(qb)=$&half fall=last from=500n

if tup > tstart & tdown > tup & tupb > tstart & tdownb > tupb
  let aup = amax * (tup - tstart) / ramp
  let adown = amax * (2 - (tdown - tstart) / ramp)
  let aupb = amax * (tupb - tstart) / ramp
  let adownb = amax * (2 - (tdownb - tstart) / ramp)
  let thr = (aup + adown) / 2
  let thrb = (aupb + adownb) / 2
  let shift = 100 * abs(thrb - thr) / thr
  echo "threshold_ua_pp = $&thr"
  echo "threshold_offset_ua_pp = $&thrb"
  echo "threshold_shift_pct = $&shift"
  echo "threshold_up_ua_pp = $&aup"
  echo "threshold_down_ua_pp = $&adown"

  * slope on the rising ramp, 100 ns windows 250 ns either side of the detection
  let ed = v(enva) - v(refa)
  let t1 = tup - 300e-9
  let t2 = tup - 200e-9
  let t3 = tup + 200e-9
  let t4 = tup + 300e-9
  let e1 = 0
  let e2 = 0
  meas tran e1 avg ed from=$&t1 to=$&t2
  meas tran e2 avg ed from=$&t3 to=$&t4
  let slope = 1e3 * (e2 - e1) / (amax * 500e-9 / ramp)
  if e1 ne 0 & e2 ne 0
    echo "env_slope_mv_per_ua = $&slope"
  else
    echo "detector: slope measure failed"
  end
else
  echo "detector: no detection on the ramp"
end

* information: threshold voltage and preamp gain before the ramp
let vtd = v(vthpa) - v(vthna)
let rd = v(xra.ref_op) - v(xra.ref_on)
let vt = 0
let rdm = 0
meas tran vt avg vtd from=400n to=500n
meas tran rdm avg rd from=400n to=500n
if vt > 0
  let vtmv = 1e3 * vt
  let gaindb = 20 * log10(rdm / vt)
  echo "vt_mv = $&vtmv"
  echo "preamp_gain_db = $&gaindb"
end

* information: comparator delay for 1 mV from the strobe edge to q
let ts = -1
let tq = -1
meas tran ts when v(strobe)=$&half rise=1 from=2.006u
meas tran tq when v(qc)=$&half rise=1 from=2.006u
if ts > 0 & tq > ts
  let dly = 1e9 * (tq - ts)
  echo "cmp_delay_1mv_ns = $&dly"
else
  echo "detector: comparator missed the 1 mV step"
end
.endc
.end
