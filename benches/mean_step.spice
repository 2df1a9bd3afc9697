* mean_step: 0.5 uA and 2 uA bursts with their mean step, arriving 700 ns after settle falls
.include benches/detector_parts.spice
.options method=gear reltol=1e-4
.param t0=1000n vt_r=5.55k

* SUPPLIES AND CONTROL
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdn 0 pulse(0 {vddd} 20n 0.2n 0.2n 1 2)
xipd pd pdn vddd 0 sg13g2_inv_1
vst stn 0 pulse(0 {vddd} 300n 0.2n 0.2n 1 2)
xist settle stn vddd 0 sg13g2_inv_1
vsb sbn 0 pulse({vddd} 0 13.5n 0.1n 0.1n 9.9n 20n)
xisb strobe sbn vddd 0 sg13g2_inv_1

* 0.5 UA BURST
xsa tpa tna 0 tia_source amp=0.5u t0={t0} mean=1
xta vthpa vthna pd 0 threshold_standin r={vt_r}
xba iba pd 0 bias_standin
xra vdda 0 pd tpa tna vthpa vthna settle enva refa iba rectifier
xca vdda 0 pd enva refa strobe qa comparator
xla qla qa vddd 0 sg13g2_inv_1

* 2 UA BURST
xsb tpb tnb 0 tia_source amp=2u t0={t0} mean=1
xtb vthpb vthnb pd 0 threshold_standin r={vt_r}
xbb ibb pd 0 bias_standin
xrb vdda 0 pd tpb tnb vthpb vthnb settle envb refb ibb rectifier
xcb vdda 0 pd envb refb strobe qb comparator
xlb qlb qb vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdda) v(qa) v(qb) v(enva) v(refa)
tran 0.5n 2.6u

let tstart = 1000e-9
let vsup = 0
meas tran vsup find v(vdda) at=100n
let half = vsup / 2

* envelope margin of the 0.5 uA burst, worst after the step and settled
let ed = v(enva) - v(refa)
let worst = 1
let steady = 1
meas tran worst max ed from=1000n to=2.6u
meas tran steady avg ed from=2.4u to=2.6u
if worst < 1 & steady < 1
  let worstmv = 1e3 * worst
  let steadymv = 1e3 * steady
  echo "margin_step_mv = $&worstmv"
  echo "margin_steady_mv = $&steadymv"
else
  echo "mean_step: envelope measure failed"
end

* strobes with q high after settle falls, 20 ns a strobe
let qha = v(qa) gt half
let qhb = v(qb) gt half
let qia = -1
let qib = -1
meas tran qia integ qha from=300n to=2.6u
meas tran qib integ qhb from=300n to=2.6u
if qia > -1 & qib > -1
  let deta = floor(qia / 20e-9 + 0.5)
  let detb = floor(qib / 20e-9 + 0.5)
  echo "detections_0u5 = $&deta"
  echo "detections_2u = $&detb"
else
  echo "mean_step: detection count failed"
end

let tq = -1
meas tran tq when v(qb)=$&half rise=1 from=1000n
if tq > tstart
  let tdet = 1e9 * (tq - tstart)
  echo "t_detect_2u_ns = $&tdet"
else
  echo "mean_step: 2 uA burst not detected"
end
.endc
.end
