* receiver on its bench: vddd, clocks, vref, reset, duty and threshold code 4 through kit cells
* The deck keeps the vdda source whose current it measures, and the photodiode.
.include netlist/receiver.spice
.include benches/clocks.spice
.include benches/vref.spice

.subckt receiver_harness vdda inp inn wake duty_on=20n duty_off=1 duty_on2=2 duty_off2=3 duty_on3=4

* SUPPLY AND BENCH SOURCES
vdigital vddd 0 {vddd}
xclocks phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks
xref vref 0 vref_source

* CONTROL PINS THROUGH KIT CELLS
* d_cosim passes no edge for an input that starts low, so the reset pulse starts from high.
vrst_src rst_src 0 pwl(0 {vddd} 0.2n {vddd} 0.4n 0 5n 0 5.2n {vddd})
* Sleep at the start: duty is low in the operating point, and the receiver's own gates then hold pd,
* cmrst and settle high there, as after a long sleep. d_cosim alone would start every sequencer output low.
vduty_src duty_src 0 pwl(0 0 {duty_on} 0 {duty_on + 0.2e-9} {vddd} {duty_off} {vddd} {duty_off + 0.2e-9} 0
+ {duty_on2} 0 {duty_on2 + 0.2e-9} {vddd} {duty_off2} {vddd} {duty_off2 + 0.2e-9} 0 {duty_on3} 0 {duty_on3 + 0.2e-9} {vddd})
xrst rst_n rst_src vddd 0 sg13g2_buf_1
xduty duty duty_src vddd 0 sg13g2_buf_1
xthr0 thr0 vddd 0 sg13g2_tielo
xthr1 thr1 vddd 0 sg13g2_tielo
xthr2 thr2 vddd 0 sg13g2_tiehi

xrx vdda 0 vddd inp inn vref phi1 phi1b phi2 phi2b clk rst_n duty thr0 thr1 thr2 wake receiver

.ends receiver_harness
