* cm_steady: output common mode of tia_core with the SC path at its own steady state, clocks running
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include benches/bias_feed.spice
.options method=gear reltol=1e-4 rshunt=1e10
.param offset=0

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

* START STATE
* The SC path refreshes cmc_sc, which carries about 5 pF of sink gates, through 2 Cs at 50 MHz, so
* it needs more than ten microseconds to settle from reset. Each run starts instead from an operating
* point in which the hold capacitors carry vref - vbn plus offset, imposed on cmc_sc through 1 mS
* that is cut at the first time step. From there the clocked core runs on its own and cmc_sc
* drifts towards the SC path's steady state, at a rate set by the charge that the path leaves on
* it each period. Two runs, at offsets of 0 and 10 mV, give that drift against the start state.
bhold cmc_sc 0 i = (time > 0) ? 0 : 1m * (v(cmc_sc) - v(vbn) - (v(outp) + v(outn)) / 2 + v(vref) + offset)

* CORE
xpd inp inn 0 photodiode amp=0
xdut vdda 0 pd inp inn outp outn inp inn outp outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core_open
xload outp outn 0 vb core_load

.control
set num_threads=1
save v(outp) v(outn) v(cmc_sc)

* Each run prints the output common-mode error of its start state and the drift of cmc_sc over
* 180 ns, each level averaged over one clock period. A failed measure prints nothing.
let run = 0
while run < 2
  if run = 1
    alterparam offset=10m
    reset
  end
  tran 0.5n 240n
  let cm = (v(outp) + v(outn)) / 2 - 0.45
  meas tran cm_start find cm at=0
  meas tran early avg v(cmc_sc) from=40n to=60n
  meas tran late avg v(cmc_sc) from=220n to=240n
  if length(cm_start) > 0 and length(early) > 0 and length(late) > 0
    let start_mv = cm_start * 1000
    let drift_uv = (late - early) * 1e6
    echo "start_mv_$&run = $&start_mv"
    echo "drift_uv_$&run = $&drift_uv"
  end
  let run = run + 1
end
.endc
.end
