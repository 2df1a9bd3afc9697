* tia_loop: differential TIA loop gain and closed-loop bandwidth, SC path in hold
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice
.include benches/bias_feed.spice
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
xfeed vdda 0 pd ib_ota ib_cm bias_feed

* HELD NODE
* The clock sources start low, so .op and .ac see the SC path in hold, where cmc_sc has no
* DC path and the leakage of the off switches outweighs any resistor that could hold it.
* A 1 MH choke ties it at DC to the level that the running SC path settles to (vbn plus the
* output common-mode error) and leaves it floating for the AC analyses.
bhold hold 0 v = v(vbn) + (v(outp) + v(outn)) / 2 - v(vref)
lhold cmc_sc hold 1meg

* CORE WITH BREAK AT THE OTA INPUTS
* Middlebrook double injection: antisymmetric voltage in series, then antisymmetric current.
xpd inp inn 0 photodiode amp=0
iac inp 0 dc 0 ac 0
vzp ota_inp inp dc 0 ac 0
vzn ota_inn inn dc 0 ac 0
izp 0 inp dc 0 ac 0
izn inn 0 dc 0 ac 0
vop outp ota_outp 0
von outn ota_outn 0
xdut vdda 0 pd inp inn outp outn ota_inp ota_inn ota_outp ota_outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core_open
xload outp outn 0 vb core_load

.control
set num_threads=1
let failed = 0

* OPERATING POINT
op
let held_mv = (v(cmc_sc) - v(vbn)) * 1000
let cm_mv = ((v(outp) + v(outn)) / 2 - v(vref)) * 1000
if abs(held_mv - cm_mv) > 0.1
  echo "operating point not converged: cmc_sc off its held level by $&held_mv mV against $&cm_mv mV"
  let failed = 1
end

* VOLTAGE INJECTION
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
save v(inp) v(inn) v(ota_inp) v(ota_inn) i(vzp) i(vzn) v(outp) v(outn)
ac dec 40 100k 2g
let tv = -(v(inp) - v(inn)) / (v(ota_inp) - v(ota_inn))
setplot op1

* CURRENT INJECTION
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 40 100k 2g
let ti = (2 + i(vzp) - i(vzn)) / (-(i(vzp) - i(vzn)))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = real(db(t))
let tph = real(180 / pi * cph(t))
wrdata tia_loop_gain.txt tmag tph
meas ac fc when tmag = 0 fall=1
meas ac phc find tph when tmag = 0 fall=1
meas ac t0db find tmag at=100k
if length(fc) = 0
  let failed = 1
end
let pm = 180 + phc
let fc_mhz = fc / 1e6
set pm_value = "$&pm"
set fc_value = "$&fc_mhz"
set t0_value = "$&t0db"

* CLOSED-LOOP BANDWIDTH
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @iac[acmag] = 1
ac dec 40 100k 2g
let zt = db((v(outp) - v(outn)) / 1)
meas ac zt0 find zt at=100k
let zt3 = zt0 - 3
meas ac bw when zt = zt3 fall=1
if length(bw) = 0
  let failed = 1
end

if failed = 0
  let bw_mhz = bw / 1e6
  echo "pm_deg = $pm_value"
  echo "bw_mhz = $&bw_mhz"
  echo "crossover_mhz = $fc_value"
  echo "loop_gain_100k_db = $t0_value"
end
.endc
.end
