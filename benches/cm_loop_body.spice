* common-mode loop bench around tia_core_open, whose references ib_ota1, ib_cm1, ib_ota2 and ib_cm2 the deck sinks
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.options method=gear reltol=1e-4 rshunt=1e10

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vb vb 0 0.6
xref vref 0 vref_source
xclk phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks

* CONTROL
vpd pdsrc 0 0
xbpd pd pdsrc vddd 0 sg13g2_buf_1
vrst rstsrc 0 0
xbrst cmrst rstsrc vddd 0 sg13g2_buf_1

* HELD NODE
* The clock sources start low, so .op and .ac see the SC path in hold, where cmc_sc has no
* DC path and the leakage of the off switches outweighs any resistor that could hold it.
* A 1 MH choke ties it at DC to the level that the running SC path settles to (vbn plus the
* output common-mode error) and leaves it floating for the AC analyses.
bhold hold 0 v = v(vbn) + (v(outp) + v(outn)) / 2 - v(vref)
lhold cmc_sc hold 1meg

* CORE WITH BREAK AT THE OTA OUTPUTS
* Middlebrook double injection, common mode: equal voltages in series with both outputs,
* then equal currents into both OTA outputs.
xpd inp inn 0 photodiode amp=0
vzp outp ota_outp dc 0 ac 0
vzn outn ota_outn dc 0 ac 0
izp 0 ota_outp dc 0 ac 0
izn 0 ota_outn dc 0 ac 0
xdut vdda 0 pd inp inn outp outn inp inn ota_outp ota_outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota1 ib_cm1 tia_core_open
xload outp outn 0 vb core_load

* COPY WITHOUT THE SC PATH
* cmc_sc2 is tied to its own held level by a choke and grounded for AC by 1 mF, so the SC path adds
* no loop gain. A fixed source would leave this copy without DC feedback, because the CT path is
* AC-coupled to its sinks, and under mismatch its outputs would run to a rail.
xpd2 inp2 inn2 0 photodiode amp=0
vzp2 outp2 ota_outp2 dc 0 ac 0
vzn2 outn2 ota_outn2 dc 0 ac 0
izp2 0 ota_outp2 dc 0 ac 0
izn2 0 ota_outn2 dc 0 ac 0
bhold2 hold2 0 v = v(vbn2) + (v(outp2) + v(outn2)) / 2 - v(vref)
lhold2 cmc_sc2 hold2 1meg
cfix cmc_sc2 0 1m
xdut2 vdda 0 pd inp2 inn2 outp2 outn2 inp2 inn2 ota_outp2 ota_outn2 vref vbn2 cmc_sc2 phi1 phi1b phi2 phi2b cmrst ib_ota2 ib_cm2 tia_core_open
xload2 outp2 outn2 0 vb core_load

.control
set num_threads=1
let failed = 0

* OPERATING POINT
op
let held_mv = (v(cmc_sc) - v(vbn)) * 1000
let cm_mv = ((v(outp) + v(outn)) / 2 - v(vref)) * 1000
let cmc_ct_v = v(xdut.cmc_ct)
let cmc_sc_v = v(cmc_sc)
if abs(held_mv - cm_mv) > 0.1
  echo "operating point not converged: cmc_sc off its held level by $&held_mv mV against $&cm_mv mV"
  let failed = 1
end
set op_held = "$&held_mv"
set op_cm = "$&cm_mv"
set op_ct = "$&cmc_ct_v"
set op_sc = "$&cmc_sc_v"

* VOLTAGE INJECTION
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzp2[acmag] = 1
alter @vzn2[acmag] = 1
save v(outp) v(outn) v(ota_outp) v(ota_outn) i(vzp) i(vzn) v(outp2) v(outn2) v(ota_outp2) v(ota_outn2) i(vzp2) i(vzn2)
ac dec 40 10k 3g
let tv = -(v(ota_outp) + v(ota_outn)) / (v(outp) + v(outn))
let tv2 = -(v(ota_outp2) + v(ota_outn2)) / (v(outp2) + v(outn2))
setplot op1

* CURRENT INJECTION
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @vzp2[acmag] = 0
alter @vzn2[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izp2[acmag] = 1
alter @izn2[acmag] = 1
ac dec 40 10k 3g
let ti = (2 + i(vzp) + i(vzn)) / (-(i(vzp) + i(vzn)))
let ti2 = (2 + i(vzp2) + i(vzn2)) / (-(i(vzp2) + i(vzn2)))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let tmag = real(db(t))
let tph = real(180 / pi * cph(t))
let tmag2 = real(db(t2))
let tph2 = real(180 / pi * cph(t2))
wrdata cm_loop_gain.txt tmag tph
meas ac fc when tmag = 0 fall=last
meas ac phc find tph when tmag = 0 fall=last
meas ac fc2 when tmag2 = 0 fall=last
meas ac phc2 find tph2 when tmag2 = 0 fall=last
meas ac t0db find tmag at=10k
if length(fc) = 0
  let failed = 1
end
if length(fc2) = 0
  let failed = 1
end
let pm = 180 + phc
let pm2 = 180 + phc2
let fc_mhz = fc / 1e6
let fc2_mhz = fc2 / 1e6

if failed = 0
  echo "pm_deg = $&pm"
  echo "pm_no_sc_deg = $&pm2"
  echo "crossover_mhz = $&fc_mhz"
  echo "crossover_no_sc_mhz = $&fc2_mhz"
  echo "loop_gain_10k_db = $&t0db"
  echo "cmc_sc_v = $op_sc"
  echo "cmc_ct_v = $op_ct"
  echo "held_minus_vbn_mv = $op_held"
  echo "cm_error_op_mv = $op_cm"
end
.endc
