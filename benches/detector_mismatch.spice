* detector_mismatch: detection threshold of rectifier, threshold string, bias and comparator under mismatch
.include benches/detector_parts.spice
.options method=gear reltol=1e-4
.param t0=500n amax=2u ramp=2u

* SUPPLIES AND CONTROL
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdn 0 pulse(0 {vddd} 20n 0.2n 0.2n 1 2)
xipd pd pdn vddd 0 sg13g2_inv_1
vst stn 0 pulse(0 {vddd} 300n 0.2n 0.2n 1 2)
xist settle stn vddd 0 sg13g2_inv_1
vsb sbn 0 pulse({vddd} 0 13.5n 0.1n 0.1n 9.9n 20n)
xisb strobe sbn vddd 0 sg13g2_inv_1
xthr0 thr0 vddd 0 sg13g2_tielo
xthr1 thr1 vddd 0 sg13g2_tielo
xthr2 thr2 vddd 0 sg13g2_tiehi

* DETECTOR ON THE RECEIVER'S OWN BIAS AND THRESHOLD
* benches/detector_mismatch.py sets zt to the extracted core's |Z_T| at 10 MHz in the same sample.
xsrc tp tn 0 tia_source amp={amax} t0={t0} mean=0 ramp={ramp} rt={zt}
xbias vdda 0 pd ib_ota ib_cm ib_rect ib_thr bias
xota ib_ota ib_ota vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm ib_cm ib_cm vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr vdda 0 pd thr0 thr1 thr2 vthp vthn ib_thr threshold
xrect vdda 0 pd tp tn vthp vthn settle env env_ref ib_rect rectifier
xcmp vdda 0 pd env env_ref strobe q comparator
xload ql q vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdda) v(q) v(vthp) v(vthn)
tran 0.5n 4.6u

let tstart = 500e-9
let amax = 2
let ramp = 2e-6
let vsup = 0
meas tran vsup find v(vdda) at=100n
let half = vsup / 2

* first detection going up, last going down
let tup = -1
let tdown = -1
meas tran tup when v(q)=$&half rise=1 from=500n
meas tran tdown when v(q)=$&half fall=last from=500n
if tup > tstart & tdown > tup
  let aup = amax * (tup - tstart) / ramp
  let adown = amax * (2 - (tdown - tstart) / ramp)
  let thr = (aup + adown) / 2
  echo "threshold_ua_pp = $&thr"
else
  echo "detector_mismatch: no detection on the ramp"
end

let vtd = v(vthp) - v(vthn)
let vt = 0
meas tran vt avg vtd from=400n to=500n
if vt > 0
  let vtmv = 1e3 * vt
  echo "vt_mv = $&vtmv"
end
.endc
.end
