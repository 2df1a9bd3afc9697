* noise: input-referred noise current of tia_core, 1 to 20 MHz, an estimate from .noise with the SC path in hold
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice
.include benches/bias_feed.spice
.options rshunt=1e10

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
* The clock sources start low, so .op and .noise see the SC path in hold, where cmc_sc has no
* DC path and the leakage of the off switches outweighs any resistor that could hold it.
* A 1 MH choke ties it at DC to the level that the running SC path settles to (vbn plus the
* output common-mode error) and leaves it floating for the noise analysis.
bhold hold 0 v = v(vbn) + (v(outp) + v(outn)) / 2 - v(vref)
lhold xdut.cmc_sc hold 1meg

* CORE
xpd inp inn 0 photodiode amp=0
iin inp 0 dc 0 ac 1
xdut vdda 0 pd inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core
xload outp outn 0 vb core_load

.control
set num_threads=1
op
let held_mv = (v(xdut.cmc_sc) - v(vbn)) * 1000
let cm_mv = ((v(outp) + v(outn)) / 2 - v(vref)) * 1000
if abs(held_mv - cm_mv) < 0.1
  * .noise stores nothing under a node save list, so the list is cleared first
  save all
  noise v(outp, outn) iin dec 50 1meg 20meg
  setplot noise2
  let in_na = inoise_total * 1e9
  echo "in_rms_na = $&in_na"
else
  echo "operating point not converged: cmc_sc off its held level by $&held_mv mV against $&cm_mv mV"
end
.endc
.end
