* rectifier_cm: common-mode step and 50 MHz common-mode ripple at the rectifier input, no tone
.include benches/detector_parts.spice
.options method=gear reltol=1e-4
.param vt_r=5.55k

* SUPPLIES AND CONTROL
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdn 0 pulse(0 {vddd} 20n 0.2n 0.2n 1 2)
xipd pd pdn vddd 0 sg13g2_inv_1
vst stn 0 pulse(0 {vddd} 300n 0.2n 0.2n 1 2)
xist settle stn vddd 0 sg13g2_inv_1
vsb sbn 0 pulse({vddd} 0 13.5n 0.1n 0.1n 9.9n 20n)
xisb strobe sbn vddd 0 sg13g2_inv_1

* RECTIFIER WITH ITS COMPARATOR
xs tp tn 0 tia_source amp=0 cm_step=50m t_cm=1u ripple=20m t_ripple=2u
xt vthp vthn pd 0 threshold_standin r={vt_r}
xb ib pd 0 bias_standin
xr vdda 0 pd tp tn vthp vthn settle env env_ref ib rectifier
xc vdda 0 pd env env_ref strobe q comparator
xl ql q vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(env) v(env_ref)
tran 0.5n 3u

let ed = v(env) - v(env_ref)
let base1 = 1
let base2 = 1
meas tran base1 avg ed from=800n to=1u
meas tran base2 avg ed from=1.8u to=2u
let dstep = abs(ed - base1)
let dripple = abs(ed - base2)
let mstep = -1
let mripple = -1
meas tran mstep max dstep from=1u to=2u
meas tran mripple max dripple from=2u to=3u
if base1 < 1 & base2 < 1 & mstep > -1 & mripple > -1
  let gstep = mstep / 50e-3
  let gripple = mripple / 20e-3
  let gworst = gstep
  if gripple > gstep
    let gworst = gripple
  end
  echo "cm_gain_step = $&gstep"
  echo "cm_gain_ripple = $&gripple"
  echo "cm_gain = $&gworst"
else
  echo "rectifier_cm: measure failed"
end
.endc
.end
