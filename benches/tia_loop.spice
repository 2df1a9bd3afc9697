* tia_loop: differential TIA loop gain and closed-loop bandwidth, SC path in hold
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
iota ib_ota 0 5u
icm ib_cm 0 5u

* HELD NODE
* The clock sources start low, so .op and .ac see the SC path in hold. cmc_sc then has
* no DC path of its own; it gets the mean value of a preceding transient through 1 Tohm.
vhold hold 0 0.4
rhold cmc_sc hold 1T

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
xdut vdda 0 pd inp inn outp outn ota_inp ota_inn ota_outp ota_outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm core_open
xload outp outn 0 vb core_load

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

* VOLTAGE INJECTION
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
save v(inp) v(inn) v(ota_inp) v(ota_inn) i(vzp) i(vzn) v(outp) v(outn)
ac dec 40 100k 2g
let tv = -(v(inp) - v(inn)) / (v(ota_inp) - v(ota_inn))
setplot tran1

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
