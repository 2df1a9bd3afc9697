* noise: input-referred noise current of tia_core, 1 to 20 MHz, an estimate from .noise with the SC path in hold
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice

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
* The clock sources start low, so .op and .noise see the SC path in hold; the held node
* inside the core gets the mean of a preceding transient through 1 Tohm.
vhold hold 0 0.4
rhold xdut.cmc_sc hold 1T

* CORE
xpd inp inn 0 photodiode amp=0
iin inp 0 dc 0 ac 1
xdut vdda 0 pd inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core
xload outp outn 0 vb core_load

.control
set num_threads=1
save v(xdut.cmc_sc)
tran 0.1n 800n
meas tran held avg v(xdut.cmc_sc) from=600n to=800n
if length(held) > 0
  alter vhold dc = held
  * .noise stores nothing under a node save list, so the list is cleared first
  save all
  noise v(outp, outn) iin dec 50 1meg 20meg
  setplot noise2
  let in_na = inoise_total * 1e9
  echo "in_rms_na = $&in_na"
end
.endc
.end
