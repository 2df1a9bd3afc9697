* cm_settle: tia_core output common mode 300 ns after power-down release
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice
.include benches/bias_feed.spice
.options method=gear reltol=1e-4
.param ipd=2u

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vb vb 0 0.6
xref vref 0 vref_source
xclk phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks

* SEQUENCE
* pd falls at 100 ns and releases the bias block, cmrst 120 ns later.
vpd pdsrc 0 pwl(0 {vddd} 100n {vddd} 100.1n 0)
xbpd pd pdsrc vddd 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 {vddd} 220n {vddd} 220.1n 0)
xbrst cmrst rstsrc vddd 0 sg13g2_buf_1
xfeed vdda 0 pd ib_ota ib_cm bias_feed

* CORE
xpd inp inn 0 photodiode amp={ipd}
xdut vdda 0 pd inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core
xload outp outn 0 vb core_load

.control
set num_threads=1
save v(outp) v(outn)
let failed = 0

* PHOTODIODE AT 1 UA MEAN
tran 0.5n 420n
let cm = (v(outp) + v(outn)) / 2 - 0.45
meas tran err_lit find cm at=400n
wrdata cm_settle_lit.txt cm
if length(err_lit) = 0
  let failed = 1
end
let lit_mv = err_lit * 1000
set lit = "$&lit_mv"

* DARK
alterparam ipd=0
reset
tran 0.5n 420n
let cm = (v(outp) + v(outn)) / 2 - 0.45
meas tran err_dark find cm at=400n
wrdata cm_settle_dark.txt cm
if length(err_dark) = 0
  let failed = 1
end
let dark_mv = err_dark * 1000
let worst_mv = dark_mv
if abs($lit) > abs(dark_mv)
  let worst_mv = $lit
end
if failed = 0
  echo "cm_error_mv = $&worst_mv"
  echo "cm_error_lit_mv = $lit"
  echo "cm_error_dark_mv = $&dark_mv"
end
.endc
.end
