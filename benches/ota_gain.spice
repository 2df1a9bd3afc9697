* ota_gain: DC loop gain of the TIA differential loop, clocks running, photodiode model attached
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice
.include benches/bias_feed.spice
.options method=gear reltol=1e-4
.param ilow=1u ihigh=1u vstep=2m probe=0
* The tail's Vdsat is a device figure, which an extracted core no longer carries under its
* schematic name. Run with --schematic --at probe=1 to print it.
.csparam probe={probe}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vb vb 0 0.6
xref vref 0 vref_source
xclk phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks

* CONTROL
* cmrst starts high so that both cores begin from their reset state, then falls at 20 ns.
vpd pdsrc 0 0
xbpd pd pdsrc vddd 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
xbrst cmrst rstsrc vddd 0 sg13g2_buf_1
xfeed1 vdda 0 pd ib_ota1 ib_cm1 bias_feed
xfeed2 vdda 0 pd ib_ota2 ib_cm2 bias_feed

* LOOP GAIN
* A differential voltage of +2 mV, then -2 mV, in series with the OTA inputs. The gates draw
* no DC current, so minus the ratio of the returned difference at inp/inn to the difference
* at the gates is the DC loop gain itself, Rf ending on the photodiode's current source.
* Taking the difference of two runs removes the slow common-mode drift from the reading.
xpd inp inn 0 photodiode amp=0
* The mean photocurrent steps from ilow to ihigh at 250 ns, for the headroom run.
imean inp 0 pwl(0 {ilow} 250n {ilow} 251n {ihigh})
vzp ota_inp inp {vstep/2}
vzn ota_inn inn {-vstep/2}
vop outp ota_outp 0
von outn ota_outn 0
xdut vdda 0 pd inp inn outp outn ota_inp ota_inn ota_outp ota_outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota1 ib_cm1 tia_core_open
xload outp outn 0 vb core_load

* VOLTAGE-DRIVEN COPY
* Inputs from a 0.45 V source with +0.2 mV, then -0.2 mV, differential; Rf loads each output.
vcm2 cm2 0 0.45
vdp2 inp2 cm2 {vstep/20}
vdn2 cm2 inn2 {vstep/20}
xdut2 vdda 0 pd inp2 inn2 outp2 outn2 vref vbn2 phi1 phi1b phi2 phi2b cmrst ib_ota2 ib_cm2 tia_core
xload2 outp2 outn2 0 vb core_load

.control
set num_threads=1
save v(inp) v(inn) v(ota_inp) v(ota_inn) v(outp2) v(outn2) v(inp2) v(inn2)
let failed = 0

* TAIL HEADROOM AT 0 AND 2 UA, ONE RUN
* 1 uA comes from the loop-gain runs below.
alterparam ilow = 0
alterparam ihigh = 2u
reset
save v(vdda) v(xdut.x1.src)
if probe > 0
  save @n.xdut.x1.xm5.nsg13_lv_pmos[vdss]
end
tran 0.5n 500n
let tvds = (v(vdda) - v(xdut.x1.src)) * 1000
meas tran vds0 avg tvds from=150n to=250n
meas tran vds2 avg tvds from=400n to=500n
if length(vds0) = 0 | length(vds2) = 0
  let failed = 1
end
set vds_0 = "$&vds0"
set vds_2u = "$&vds2"
if probe > 0
  let tvdss = abs(@n.xdut.x1.xm5.nsg13_lv_pmos[vdss]) * 1000
  meas tran vdss0 avg tvdss from=150n to=250n
  meas tran vdss2 avg tvdss from=400n to=500n
  set vdss_0 = "$&vdss0"
  set vdss_2u = "$&vdss2"
end

* LOOP GAIN AT 1 UA, WINDOW OF TEN CLOCK PERIODS
alterparam ilow = 1u
alterparam ihigh = 1u
foreach sign 1 -1
  alterparam vstep = {$sign * 2m}
  reset
  save v(inp) v(inn) v(ota_inp) v(ota_inn) v(outp2) v(outn2) v(inp2) v(inn2) v(vdda) v(xdut.x1.src)
  if probe > 0
    save @n.xdut.x1.xm5.nsg13_lv_pmos[vdss]
  end
  tran 0.5n 600n
  if $sign = 1
    let tvds = (v(vdda) - v(xdut.x1.src)) * 1000
    meas tran vds1 avg tvds from=400n to=600n
    if length(vds1) = 0
      let failed = 1
    end
    set vds_1u = "$&vds1"
    if probe > 0
      let tvdss = abs(@n.xdut.x1.xm5.nsg13_lv_pmos[vdss]) * 1000
      meas tran vdss1 avg tvdss from=400n to=600n
      set vdss_1u = "$&vdss1"
    end
  end
  let va = v(inp) - v(inn)
  let vg = v(ota_inp) - v(ota_inn)
  let vod2 = v(outp2) - v(outn2)
  let vid2 = v(inp2) - v(inn2)
  meas tran a avg va from=400n to=600n
  meas tran g avg vg from=400n to=600n
  meas tran vo avg vod2 from=400n to=600n
  meas tran vi avg vid2 from=400n to=600n
  if length(a) = 0
    let failed = 1
  end
  set a_$sign = "$&a"
  set g_$sign = "$&g"
  set vo_$sign = "$&vo"
  set vi_$sign = "$&vi"
end
let gain = -($a_1 - $a_-1) / ($g_1 - $g_-1)
let gain_v = ($vo_1 - $vo_-1) / ($vi_1 - $vi_-1)

if failed = 0
  if gain > 0
    let gain_db = 20 * log10(gain)
    echo "dc_gain_db = $&gain_db"
  end
  if gain_v > 0
    let gain_v_db = 20 * log10(gain_v)
    echo "dc_gain_voltage_driven_db = $&gain_v_db"
  end
  echo "tail_vds_0u_mv = $vds_0"
  echo "tail_vds_1u_mv = $vds_1u"
  echo "tail_vds_2u_mv = $vds_2u"
  if probe > 0
    echo "tail_vdsat_0u_mv = $vdss_0"
    echo "tail_vdsat_1u_mv = $vdss_1u"
    echo "tail_vdsat_2u_mv = $vdss_2u"
  end
end
.endc
.end
