* cm_loop: common-mode loop gain, CT path active, SC path in hold
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice
.options method=gear reltol=1e-4

* OPEN CORE
* tia_core wired exactly as in netlist/tia_core.spice, except that the OTA inputs and
* outputs have pins of their own (ota_inp ota_inn ota_outp ota_outn), so that the bench
* can break the differential loop at the OTA inputs and the common-mode loop at its outputs.
.subckt core_open vdda vssa pd inp inn outp outn ota_inp ota_inn ota_outp ota_outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm
x1 vdda vssa pd ota_inp ota_inn ota_outp ota_outn cmc_sc cmc_ct vbn ib_ota ota
x2 vdda vssa pd outp outn vref cmc_ct ib_cm cmfb_ct
x3 vdda vssa pd outp outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst cmfb_sc
xr1 inp fp1 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr2 fp1 fp2 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr3 fp2 fp3 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr4 fp3 outn vssa rppd w={tia_rf_w} l={tia_rf_l}
xc1 inp outn cap_cmim w={tia_cf_w} l={tia_cf_l}
xr5 inn fn1 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr6 fn1 fn2 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr7 fn2 fn3 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr8 fn3 outp vssa rppd w={tia_rf_w} l={tia_rf_l}
xc2 inn outp cap_cmim w={tia_cf_w} l={tia_cf_l}
xg1 rstb cmrst pd vdda vssa sg13g2_nor2_1
xg2 rst rstb vdda vssa sg13g2_inv_1
xs1n inp rst vref vssa sg13_lv_nmos w={tia_rstn_w} l={tia_rstn_l} ng={tia_rstn_ng} as={tia_rstn_a} ad={tia_rstn_a} ps={tia_rstn_p} pd={tia_rstn_p}
xs1p inp rstb vref vdda sg13_lv_pmos w={tia_rstp_w} l={tia_rstp_l} ng={tia_rstp_ng} as={tia_rstp_a} ad={tia_rstp_a} ps={tia_rstp_p} pd={tia_rstp_p}
xs2n inn rst vref vssa sg13_lv_nmos w={tia_rstn_w} l={tia_rstn_l} ng={tia_rstn_ng} as={tia_rstn_a} ad={tia_rstn_a} ps={tia_rstn_p} pd={tia_rstn_p}
xs2p inn rstb vref vdda sg13_lv_pmos w={tia_rstp_w} l={tia_rstp_l} ng={tia_rstp_ng} as={tia_rstp_a} ad={tia_rstp_a} ps={tia_rstp_p} pd={tia_rstp_p}
xw1 inp vssa cparasitic c=10f
xw2 inn vssa cparasitic c=10f
xw3 outp vssa cparasitic c=10f
xw4 outn vssa cparasitic c=10f
xw5 cmc_sc vssa cparasitic c=5f
xw6 cmc_ct vssa cparasitic c=5f
.ends core_open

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
iota1 ib_ota1 0 5u
icm1 ib_cm1 0 5u
iota2 ib_ota2 0 5u
icm2 ib_cm2 0 5u

* HELD NODE
* The clock sources start low, so .op and .ac see the SC path in hold. cmc_sc then has
* no DC path of its own; it gets the mean value of a preceding transient through 1 Tohm.
vhold hold 0 0.4
rhold cmc_sc hold 1T

* CORE WITH BREAK AT THE OTA OUTPUTS
* Middlebrook double injection, common mode: equal voltages in series with both outputs,
* then equal currents into both OTA outputs.
xpd inp inn 0 photodiode amp=0
vzp outp ota_outp dc 0 ac 0
vzn outn ota_outn dc 0 ac 0
izp 0 ota_outp dc 0 ac 0
izn 0 ota_outn dc 0 ac 0
xdut vdda 0 pd inp inn outp outn inp inn ota_outp ota_outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota1 ib_cm1 core_open
xload outp outn 0 vb core_load

* COPY WITHOUT THE SC PATH
* cmc_sc is held by a voltage source at the same level, so the SC path adds no loop gain.
xpd2 inp2 inn2 0 photodiode amp=0
vzp2 outp2 ota_outp2 dc 0 ac 0
vzn2 outn2 ota_outn2 dc 0 ac 0
izp2 0 ota_outp2 dc 0 ac 0
izn2 0 ota_outn2 dc 0 ac 0
vfix cmc_sc2 0 0.4
xdut2 vdda 0 pd inp2 inn2 outp2 outn2 inp2 inn2 ota_outp2 ota_outn2 vref vbn2 cmc_sc2 phi1 phi1b phi2 phi2b cmrst ib_ota2 ib_cm2 core_open
xload2 outp2 outn2 0 vb core_load

.control
set num_threads=1
let failed = 0

* HELD LEVEL FROM A TRANSIENT WITH CLOCKS RUNNING
save v(cmc_sc)
tran 0.1n 800n
meas tran held avg v(cmc_sc) from=600n to=800n
if length(held) = 0
  let failed = 1
end
alter vhold dc = held
alter vfix dc = held

* VOLTAGE INJECTION
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzp2[acmag] = 1
alter @vzn2[acmag] = 1
save v(outp) v(outn) v(ota_outp) v(ota_outn) i(vzp) i(vzn) v(outp2) v(outn2) v(ota_outp2) v(ota_outn2) i(vzp2) i(vzn2)
ac dec 40 10k 3g
let tv = -(v(ota_outp) + v(ota_outn)) / (v(outp) + v(outn))
let tv2 = -(v(ota_outp2) + v(ota_outn2)) / (v(outp2) + v(outn2))
setplot tran1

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
end
.endc
.end
