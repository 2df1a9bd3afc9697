* cm_powerup: tia_core output common mode 300 ns after the first power-down release from a supply ramp
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice
.include benches/bias_feed.spice
.options method=gear reltol=1e-4
* tdelay: from the end of the supply ramp to the fall of pd, the shortest first release that the
* receiver note's port table allows
.param tramp=20n tdelay=6u
.csparam t_meas={tramp+tdelay+300n}
.csparam delay={tdelay}

* SUPPLIES AND REFERENCES
* Every node starts at 0 V (uic), as after a long time unpowered. The supplies and the load's bias
* ramp in 20 ns; vref, 0.45 V through 2 kohm with 2 pF, is within 1 mV of its level 5 ns later.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vb vb 0 pwl(0 0 {tramp} 0.6)
xref vref 0 vref_source
* The clocks start 80 ns before the release. Running from the ramp instead, they moved the figure by
* at most 0.04 mV at any corner with a 5 us wait, at five times the CPU time.
xclk phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks start={tramp+tdelay-80n}

* SEQUENCE
* pd is high from the ramp and falls tdelay after it, cmrst 120 ns after pd, as the sequencer does.
vpd pdsrc 0 pwl(0 0 {tramp} {vddd} {tramp+tdelay} {vddd} {tramp+tdelay+0.1n} 0)
xbpd pd pdsrc vddd 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 0 {tramp} {vddd} {tramp+tdelay+120n} {vddd} {tramp+tdelay+120.1n} 0)
xbrst cmrst rstsrc vddd 0 sg13g2_buf_1
xfeed vdda 0 pd ib_ota ib_cm bias_feed

* CORE, DARK
* The wait leaves a positive error, and dark lies above lit in cm_settle at every corner.
xpd inp inn 0 photodiode amp=0
xdut vdda 0 pd inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core
xload outp outn 0 vb core_load

.control
set num_threads=1
save v(outp) v(outn)
let t_stop = t_meas + 10n
tran 0.5n $&t_stop 0 0.5n uic
let cm = (v(outp) + v(outn)) / 2 - 0.45
meas tran err find cm at=$&t_meas
if length(err) > 0
  let err_mv = err * 1000
  let delay_ns = delay * 1e9
  echo "cm_error_mv = $&err_mv"
  echo "release_delay_ns = $&delay_ns"
end
.endc
.end
