* cm_mismatch: output common-mode error of tia_core with clocks running, one mismatch sample
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice
.include benches/bias_feed.spice
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vb vb 0 0.6
xref vref 0 vref_source
xclk phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks

* CONTROL
* The run starts from the reset state, which is the nominal settled state of the SC path
* (hold capacitors at vref - vbn, outputs and inputs at vref), and cmrst falls at 20 ns.
vpd pdsrc 0 0
xbpd pd pdsrc vddd 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
xbrst cmrst rstsrc vddd 0 sg13g2_buf_1
xfeed vdda 0 pd ib_ota ib_cm bias_feed

* CORE
xpd inp inn 0 photodiode amp=0
xdut vdda 0 pd inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core
xload outp outn 0 vb core_load

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 1000n
let cm = (v(outp) + v(outn)) / 2 - 0.45
meas tran err avg cm from=800n to=1000n
if length(err) > 0
  let err_mv = err * 1000
  echo "cm_error_mv = $&err_mv"
end
.endc
.end
