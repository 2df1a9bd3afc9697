* comparator_offset: input offset of the comparator alone on a slow differential triangle at the envelope level
.options method=gear reltol=1e-4
.param cm=0.53 span=25m t0=200n ramp=1.5u

* SUPPLIES AND CONTROL
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdn 0 pulse(0 {vddd} 20n 0.2n 0.2n 1 2)
xipd pd pdn vddd 0 sg13g2_inv_1
vsb sbn 0 pulse({vddd} 0 13.5n 0.1n 0.1n 9.9n 20n)
xisb strobe sbn vddd 0 sg13g2_inv_1

* INPUTS
* inp runs from cm - span to cm + span over ramp and back, inn stays at cm
vinn inn 0 {cm}
vinp inp 0 pwl(0 {cm - span} {t0} {cm - span} {t0 + ramp} {cm + span} {t0 + 2 * ramp} {cm - span})

xdut vdda 0 pd inp inn strobe q comparator
xload ql q vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdda) v(q) v(inp) v(inn)
tran 0.5n 3.2u

let vsup = 0
meas tran vsup find v(vdda) at=100n
let half = vsup / 2
let vin = v(inp) - v(inn)

* first decision high going up, last decision low going down
let tup = -1
let tdown = -1
meas tran tup when v(q)=$&half rise=1 from=200n
meas tran tdown when v(q)=$&half fall=last from=200n
let qstart = 1
let qend = 1
meas tran qstart find v(q) at=190n
meas tran qend find v(q) at=3.19u
if tup > 200e-9 & tdown > tup & qstart < half & qend < half
  let vup = 0
  let vdown = 0
  meas tran vup find vin at=$&tup
  meas tran vdown find vin at=$&tdown
  let offset = 1e3 * (vup + vdown) / 2
  let hysteresis = 1e3 * (vup - vdown)
  echo "offset_mv = $&offset"
  echo "offset_hysteresis_mv = $&hysteresis"
else
  echo "comparator_offset: the decisions did not flip once each way"
end
.endc
.end
